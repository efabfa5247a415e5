# Tests of the model script's figure reading and element pole tables

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def tcl(body):
    script = f"source {ROOT / 'tools/model_lib.tcl'}\n{body}\n"
    print("running a model_lib.tcl case")
    return subprocess.run(["tclsh"], input=script, capture_output=True, text=True)


def test_figure_read_once():
    result = tcl('puts [figure "a = 1\\nfc_hz = 1.5e6\\nb = 2" fc_hz here]')
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(1.5e6)


@pytest.mark.parametrize("text", ["fc_hz = 1\\nfc_hz = 2", "other = 1", "fc_hz = nan", "fc_hz = 1.2.3"])
def test_figure_refuses_repeats_absence_and_garbage(text):
    result = tcl(f'puts [figure "{text}" fc_hz here]')
    assert result.returncode != 0


def test_pole_interpolates_in_log_log():
    table = "{1e-6 1e6 1e-5 1e7 1e-4 4e7}"
    result = tcl(f"puts [pole_at {table} 3.1622777e-6 x]; puts [pole_at {table} 1e-5 x]; puts [pole_at {table} 2e-5 x]")
    assert result.returncode == 0, result.stderr
    values = [float(v) for v in result.stdout.split()]
    assert values[0] == pytest.approx(3.1622777e6, rel=1e-6)
    assert values[1] == pytest.approx(1e7)
    # slope 0.602 in log-log between 10 and 100 uA
    assert values[2] == pytest.approx(1e7 * 2 ** (2 / 3.321928 * 1.0), rel=1e-3)


@pytest.mark.parametrize("current", ["5e-7", "2e-4"])
def test_pole_outside_the_table_fails(current):
    result = tcl(f"puts [pole_at {{1e-6 1e6 1e-4 1e8}} {current} x]")
    assert result.returncode != 0
    assert "outside" in result.stderr


def element_text(skip=None, count=8):
    lines = []
    for index in range(count):
        current = 1e-6 * 1.5 ** index
        lines.append(f"element current {index} {current:.4g}")
        for load, scale in (("d", 2.0), ("r1", 3.0), ("r2", 5.0)):
            if (index, load) != skip:
                lines.append(f"element pole {index} {load} {scale * current * 1e12:.6g}")
    return "\\n".join(lines)


def test_pole_tables_keep_each_load_apart():
    result = tcl(f'set t [pole_tables "{element_text()}"]; puts [lrange [dict get $t d] 0 1]; puts [lrange [dict get $t r2] 0 1]')
    assert result.returncode == 0, result.stderr
    first, second = result.stdout.splitlines()
    assert [float(v) for v in first.split()] == pytest.approx([1e-6, 2e6])
    assert [float(v) for v in second.split()] == pytest.approx([1e-6, 5e6])


def test_pole_tables_fail_on_a_missing_pole():
    result = tcl(f'pole_tables "{element_text(skip=(3, "r1"))}"')
    assert result.returncode != 0
    assert "r1" in result.stderr


def test_pole_tables_fail_when_short():
    result = tcl(f'pole_tables "{element_text(count=5)}"')
    assert result.returncode != 0
