"""Exponential fit and bandwidth of tools/expfit.py against sweeps with known answers."""
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest
from figures import figures_of

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "expfit.py"

# Five points lie inside 10 nA to 10 uA, at x = -1.8, -0.9, 0, 0.9, 1.8, with 0.75 decades per unit of x.
# A least-squares line through five equally spaced points leaves these residuals for a
# deviation d1 (in ln I) on the lowest point and d2 on the highest:
#   0.4 d1 + 0.2 d2, -0.4 d1, -0.2 (d1 + d2), -0.4 d2, 0.4 d2 + 0.2 d1
INSIDE = [-1.8, -0.9, 0.0, 0.9, 1.8]
BELOW = [-2.25 - 0.25 * k for k in range(32)][::-1]
ABOVE = [2.25 + 0.25 * k for k in range(8)]
DECADES_PER_UNIT = 0.75
LEVELS = ["30n", "100n", "300n", "1u", "3u", "10u"]
CURRENTS = [30e-9, 100e-9, 300e-9, 1e-6, 3e-6, 10e-6]
SERIES = ["hbte_copy", "hbte_r2", "bare_copy", "bare_r2"]
STEPS = [0.1, 0.2, 0.5, 1, 2, 5]


def write_dc(path, current, vge, names=("current", "hbte_vge")):
    """Write a sweep as ngspice wrdata does with a header line."""
    print(f"writing {path.name}")
    with open(path, "w") as handle:
        handle.write(f" v-sweep {names[0]} {names[1]}\n")
        for step, (i, v) in enumerate(zip(current, vge)):
            handle.write(f" {step:.7e} {i:.7e} {v:.7e}\n")


def write_ac(path, frequency, gain):
    print(f"writing {path.name}")
    with open(path, "w") as handle:
        handle.write(" frequency hbte_gain\n")
        for f, g in zip(frequency, gain):
            handle.write(f" {f:.7e} {g:.7e}\n")


def write_stepped(directory, corners):
    """Write one file per stepped current with a single pole in every column."""
    frequency = np.logspace(3, 9, 121)
    for k, suffix in enumerate(LEVELS):
        path = directory / f"element_ac_{suffix}.txt"
        print(f"writing {path.name}")
        gains = [1 / np.sqrt(1 + (frequency / corners[series][k]) ** 2) for series in SERIES]
        with open(path, "w") as handle:
            handle.write(" frequency " + " ".join(f"{series}_gain" for series in SERIES) + "\n")
            for row in zip(frequency, *gains):
                handle.write(" " + " ".join(f"{value:.7e}" for value in row) + "\n")


def spread(copy, r2, bare_copy, bare_r2):
    """Corners at every current, each series scaled by the same steps."""
    return {series: [base * step for step in STEPS]
            for series, base in zip(SERIES, (copy, r2, bare_copy, bare_r2))}


def read_columns(path):
    """Comment lines of a written table, and its numbers."""
    lines = path.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    return comments, np.loadtxt(path, ndmin=2)


def single_pole(corner):
    frequency = np.logspace(3, 9, 121)
    return frequency, 1 / np.sqrt(1 + (frequency / corner) ** 2)


def exact_sweep(mv_per_decade):
    current = np.logspace(-12, -4, 161)
    return current, 0.30 + mv_per_decade * 1e-3 * np.log10(current / 1e-6)


def shaped_sweep(deviation):
    """Points on x with ln I offset by deviation(x); V_GE is linear in x."""
    x = np.array(BELOW + INSIDE + ABOVE)
    ln_current = math.log(10e-9) + (x + 2) * DECADES_PER_UNIT * math.log(10)
    ln_current += np.array([deviation(v) for v in x])
    return np.exp(ln_current), 0.30 + 0.06 * x


KNOWN = spread(1e6, 20e6, 3e6, 7e6)


def run(tmp_path, dc=None, ac=None, stepped=KNOWN, bare_dc=None, extra=()):
    """Run the script on files in tmp_path and return (exit code, figures, stderr)."""
    dc_path = tmp_path / "hbte_dc.txt"
    ac_path = tmp_path / "hbte_ac.txt"
    bare_path = dc_path
    if dc is not None:
        write_dc(dc_path, *dc)
    if bare_dc is not None:
        bare_path = tmp_path / "bare_dc.txt"
        write_dc(bare_path, *bare_dc, names=("current", "bare_vge"))
    if ac is not None:
        write_ac(ac_path, *ac)
    if stepped is not None:
        write_stepped(tmp_path, stepped)
    arguments = [sys.executable, str(SCRIPT), "--dir", str(tmp_path),
                 "--hbte-dc", str(dc_path), "--bare-dc", str(bare_path),
                 "--hbte-ac", str(ac_path), "--bare-ac", str(ac_path), *extra]
    print("running expfit.py")
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=60)
    return result.returncode, figures_of(result.stdout), result.stderr


@pytest.mark.parametrize("slope", [80.0, 160.0])
def test_exact_exponential(tmp_path, slope):
    # The doubled slope must fit as well and report its own slope, so a factor of 2 shows.
    code, figures, _ = run(tmp_path, exact_sweep(slope), single_pole(5e6))
    assert code == 0
    assert figures["hbte_error_pct"] < 1e-4
    assert figures["hbte_decades"] == pytest.approx(8.0, abs=1e-6)
    assert figures["hbte_mv_per_decade"] == pytest.approx(slope, rel=1e-6)


def test_bend_at_high_current(tmp_path):
    # The top point inside the range and everything above it carry 20% less current.
    bend = math.log(0.8)
    code, figures, _ = run(tmp_path, shaped_sweep(lambda x: bend if x > 1.7 else 0.0), single_pole(5e6))
    assert code == 0
    # worst residual -0.4 d at x = 0.9
    assert figures["hbte_error_pct"] == pytest.approx(100 * (math.exp(-0.4 * bend) - 1), abs=1e-3)
    # x = -1.8, -0.9 and 0 stay within 5%, so 1.8 units of 0.75 decades
    assert figures["hbte_decades"] == pytest.approx(1.8 * DECADES_PER_UNIT, abs=1e-6)


@pytest.mark.parametrize("low, high", [(-0.03, -0.06), (-0.06, -0.03)])
def test_worst_deviation_either_end(tmp_path, low, high):
    shape = {INSIDE[0]: low, INSIDE[-1]: high}
    code, figures, _ = run(tmp_path, shaped_sweep(lambda x: shape.get(x, 0.0)), single_pole(5e6))
    assert code == 0
    # largest residual 0.4 d2 + 0.2 d1 (or its mirror), -0.030 in both orders
    assert figures["hbte_error_pct"] == pytest.approx(100 * (1 - math.exp(-0.030)), abs=1e-4)


def test_single_pole_bandwidth(tmp_path):
    code, figures, _ = run(tmp_path, exact_sweep(80), single_pole(5e6))
    assert code == 0
    assert figures["hbte_bandwidth_hz"] == pytest.approx(5e6, rel=0.01)
    assert figures["hbte_peaking_db"] == pytest.approx(0.0, abs=1e-9)
    code, figures, _ = run(tmp_path, exact_sweep(80), single_pole(10e6))
    assert figures["hbte_bandwidth_hz"] == pytest.approx(10e6, rel=0.01)


def test_peaking_of_second_order(tmp_path):
    # Q = 2 peaks at Q / sqrt(1 - 1/(4 Q^2)), 6.30 dB
    frequency = np.logspace(3, 9, 1201)
    ratio = frequency / 10e6
    gain = 1 / np.abs(1 - ratio ** 2 + 1j * ratio / 2)
    code, figures, _ = run(tmp_path, exact_sweep(80), (frequency, gain))
    assert code == 0
    assert figures["hbte_peaking_db"] == pytest.approx(20 * math.log10(2 / math.sqrt(1 - 1 / 16)), abs=0.01)


def test_swapped_current_sign_fails(tmp_path):
    current, vge = exact_sweep(80)
    code, figures, stderr = run(tmp_path, (-current, vge), single_pole(5e6))
    assert code != 0 and not figures
    assert "not positive" in stderr


def test_swapped_voltage_sign_fails(tmp_path):
    current, vge = exact_sweep(80)
    code, figures, stderr = run(tmp_path, (current, -vge), single_pole(5e6))
    assert code != 0 and not figures
    assert "falls" in stderr


def test_swapped_columns_fail(tmp_path):
    current, vge = exact_sweep(80)
    code, figures, _ = run(tmp_path, (vge, current), single_pole(5e6))
    assert code != 0 and not figures


def test_missing_file_fails(tmp_path):
    write_ac(tmp_path / "hbte_ac.txt", *single_pole(5e6))
    code, figures, stderr = run(tmp_path)
    assert code != 0 and not figures
    assert "not found" in stderr


def test_truncated_sweep_fails(tmp_path):
    current, vge = exact_sweep(80)
    keep = current <= 1e-6
    code, figures, stderr = run(tmp_path, (current[keep], vge[keep]), single_pole(5e6))
    assert code != 0 and not figures
    assert "sweep spans" in stderr


def test_cut_line_fails(tmp_path):
    run(tmp_path, exact_sweep(80), single_pole(5e6))
    path = tmp_path / "hbte_dc.txt"
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    code, figures, stderr = run(tmp_path)
    assert code != 0 and not figures
    assert "fields" in stderr


def test_garbled_line_fails(tmp_path):
    run(tmp_path, exact_sweep(80), single_pole(5e6))
    path = tmp_path / "hbte_dc.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, stderr = run(tmp_path)
    assert code != 0 and not figures
    assert "not numeric" in stderr


def test_flat_gain_fails(tmp_path):
    frequency = np.logspace(3, 9, 121)
    code, figures, stderr = run(tmp_path, exact_sweep(80), (frequency, np.ones_like(frequency)))
    assert code != 0 and not figures
    assert "never falls" in stderr


def test_stepped_bandwidths(tmp_path):
    code, figures, _ = run(tmp_path, exact_sweep(80), single_pole(5e6))
    assert code == 0
    for series, base in zip(SERIES, (1e6, 20e6, 3e6, 7e6)):
        device, load = series.split("_")
        for suffix, step in zip(LEVELS, STEPS):
            assert figures[f"{device}_bw_{load}_{suffix}_hz"] == pytest.approx(base * step, rel=0.01)
    for load in ("copy", "r2"):
        for suffix in LEVELS:
            assert figures[f"hbte_peaking_{load}_{suffix}_db"] == pytest.approx(0.0, abs=1e-9)


def test_loads_swapped(tmp_path):
    code, first, _ = run(tmp_path, exact_sweep(80), single_pole(5e6), stepped=spread(1e6, 20e6, 3e6, 7e6))
    assert code == 0
    code, second, _ = run(tmp_path, exact_sweep(80), single_pole(5e6), stepped=spread(20e6, 1e6, 7e6, 3e6))
    assert code == 0
    for device in ("hbte", "bare"):
        for suffix in LEVELS:
            copy, r2 = f"{device}_bw_copy_{suffix}_hz", f"{device}_bw_r2_{suffix}_hz"
            assert first[copy] < first[r2]
            assert second[copy] == pytest.approx(first[r2], rel=1e-6)
            assert second[r2] == pytest.approx(first[copy], rel=1e-6)
    assert first["hbte_bw_copy_1u_hz"] == pytest.approx(1e6, rel=0.01)
    assert second["hbte_bw_copy_1u_hz"] == pytest.approx(20e6, rel=0.01)


@pytest.mark.parametrize("suffix", ["30n", "10u"])
def test_missing_current_fails(tmp_path, suffix):
    write_stepped(tmp_path, KNOWN)
    (tmp_path / f"element_ac_{suffix}.txt").unlink()
    code, figures, stderr = run(tmp_path, exact_sweep(80), single_pole(5e6), stepped=None)
    assert code != 0 and not figures
    assert "not found" in stderr
    assert not (tmp_path / "element_bandwidth.txt").exists()
    assert not (tmp_path / "element_fit.txt").exists()


def test_missing_column_fails(tmp_path):
    write_stepped(tmp_path, KNOWN)
    path = tmp_path / "element_ac_300n.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(row[:3] + row[4:]) for row in rows) + "\n")
    code, figures, stderr = run(tmp_path, exact_sweep(80), single_pole(5e6), stepped=None)
    assert code != 0 and not figures
    assert "hbte_r2_gain" in stderr


def test_garbled_stepped_line_fails(tmp_path):
    write_stepped(tmp_path, KNOWN)
    path = tmp_path / "element_ac_3u.txt"
    lines = path.read_text().splitlines()
    lines[60] = lines[60].replace("e+", "e*", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, stderr = run(tmp_path, exact_sweep(80), single_pole(5e6), stepped=None)
    assert code != 0 and not figures
    assert "not numeric" in stderr


def test_stepped_nan_fails(tmp_path):
    write_stepped(tmp_path, KNOWN)
    path = tmp_path / "element_ac_100n.txt"
    lines = path.read_text().splitlines()
    fields = lines[30].split()
    fields[4] = "nan"
    lines[30] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, figures, stderr = run(tmp_path, exact_sweep(80), single_pole(5e6), stepped=None)
    assert code != 0 and not figures
    assert "not finite" in stderr


def test_stepped_flat_gain_fails(tmp_path):
    # a corner far above the sweep never falls 3 dB
    corners = spread(1e6, 20e6, 3e6, 7e6)
    corners["bare_r2"][0] = 1e12
    code, figures, stderr = run(tmp_path, exact_sweep(80), single_pole(5e6), stepped=corners)
    assert code != 0 and not figures
    assert "never falls" in stderr


def test_bandwidth_table(tmp_path):
    code, _, _ = run(tmp_path, exact_sweep(80), single_pole(5e6), stepped=spread(1e6, 20e6, 3e6, 7e6))
    assert code == 0
    comments, table = read_columns(tmp_path / "element_bandwidth.txt")
    assert any("expfit.py" in line for line in comments)
    assert comments[-1].split()[1:] == ["current_a", "hbte_copy_hz", "hbte_r2_hz", "bare_copy_hz", "bare_r2_hz"]
    assert table.shape == (6, 5)
    assert table[:, 0] == pytest.approx(CURRENTS, rel=1e-6)
    for column, base in enumerate((1e6, 20e6, 3e6, 7e6), start=1):
        assert table[:, column] == pytest.approx([base * step for step in STEPS], rel=0.01)


def test_fit_table(tmp_path):
    # HBTE 5% short below 10 nA, loopless device 10% over above 10 uA, both outside the fit
    current, vge = exact_sweep(80)
    slope = math.log(10) / 0.080
    low = current < 10e-9 * 0.99
    high = current > 10e-6 * 1.01
    hbte_vge = vge + np.where(low, -math.log(0.95) / slope, 0.0)
    bare_vge = vge + np.where(high, -math.log(1.10) / slope, 0.0)
    code, figures, _ = run(tmp_path, (current, hbte_vge), single_pole(5e6), bare_dc=(current, bare_vge))
    assert code == 0
    comments, table = read_columns(tmp_path / "element_fit.txt")
    assert any("expfit.py" in line for line in comments)
    assert comments[-1].split()[1:] == ["current_a", "hbte_error_pct", "bare_error_pct"]
    # 1 nA to 28 uA at 20 points a decade
    assert len(table) == 90
    assert table[0, 0] == pytest.approx(1e-9, rel=1e-6)
    assert table[-1, 0] == pytest.approx(10 ** -4.55, rel=1e-6)
    inside = (table[:, 0] > 1e-9 * 0.99) & (table[:, 0] < 30e-6)
    assert inside.all()
    hbte_low = table[:, 0] < 10e-9 * 0.99
    bare_high = table[:, 0] > 10e-6 * 1.01
    assert table[hbte_low, 1] == pytest.approx(-5.0, abs=1e-3)
    assert table[~hbte_low, 1] == pytest.approx(0.0, abs=1e-3)
    assert table[bare_high, 2] == pytest.approx(10.0, abs=1e-3)
    assert table[~bare_high, 2] == pytest.approx(0.0, abs=1e-3)
    assert figures["hbte_error_pct"] < 1e-3 and figures["bare_error_pct"] < 1e-3


def test_unshared_currents_fail(tmp_path):
    current, vge = exact_sweep(80)
    code, figures, stderr = run(tmp_path, (current, vge), single_pole(5e6), bare_dc=(current * 1.01, vge))
    assert code != 0 and not figures
    assert "share" in stderr
