# Tests of the cutoff-against-code table

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]


def make_runs(tmp_path, transistor, skip=None, garble=None):
    runs = tmp_path / "runs"
    for corner in CORNERS:
        for code in range(8):
            if (corner, code) == skip:
                continue
            folder = runs / f"{corner}_code_{code}.0"
            folder.mkdir(parents=True)
            value = "nan" if (corner, code) == garble else f"{transistor(corner, code):.6g}"
            (folder / "run.log").write_text(f"iout_dc_ua = 8\ngain_dc_db = -0.25\nfc_hz = {value}\n")
    return runs


def make_records(tmp_path, model):
    lines = ["# test records"]
    for corner in CORNERS:
        for code in range(8):
            lines.append(f"model_{corner}_fc_code{code}_hz = {model(corner, code):.6g}")
            lines.append(f"model_{corner}_gain_code{code}_db = 0.001")
    path = tmp_path / "records.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(runs, records, output):
    print(f"running cutoff_table.tcl on {runs}")
    return subprocess.run(["tclsh", str(ROOT / "tools/cutoff_table.tcl"), str(runs), str(records), str(output)],
                          capture_output=True, text=True)


def rows(path):
    table = {}
    for line in path.read_text().splitlines():
        if line.startswith("#") or line.startswith("corner"):
            continue
        fields = line.split()
        table[(fields[0], int(fields[1]))] = [float(field) for field in fields[2:]]
    return table


def test_errors_signed_against_the_transistors(tmp_path):
    runs = make_runs(tmp_path, lambda corner, code: 250e3 * (code + 1))
    # the model is 10% high at tt and 5% low elsewhere
    records = make_records(tmp_path, lambda corner, code: 250e3 * (code + 1) * (1.1 if corner == "tt" else 0.95))
    result = run(runs, records, tmp_path / "table.txt")
    assert result.returncode == 0, result.stderr
    table = rows(tmp_path / "table.txt")
    assert len(table) == 24
    assert table[("tt", 3)][0] == pytest.approx(1e6)
    assert table[("tt", 3)][1] == pytest.approx(1.1e6)
    assert table[("tt", 3)][2] == pytest.approx(10.0, abs=0.01)
    assert table[("ff_hot", 0)][2] == pytest.approx(-5.0, abs=0.01)


def test_missing_run_fails(tmp_path):
    runs = make_runs(tmp_path, lambda corner, code: 1e6, skip=("ss_cold", 7))
    records = make_records(tmp_path, lambda corner, code: 1e6)
    result = run(runs, records, tmp_path / "table.txt")
    assert result.returncode != 0
    assert "ss_cold at code 7" in result.stderr


def test_non_finite_figure_fails(tmp_path):
    runs = make_runs(tmp_path, lambda corner, code: 1e6, garble=("tt", 2))
    records = make_records(tmp_path, lambda corner, code: 1e6)
    result = run(runs, records, tmp_path / "table.txt")
    assert result.returncode != 0
    assert "not a finite number" in result.stderr


def test_missing_records_fail(tmp_path):
    runs = make_runs(tmp_path, lambda corner, code: 1e6)
    result = run(runs, tmp_path / "absent.txt", tmp_path / "table.txt")
    assert result.returncode != 0
