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


def run(tmp_path, dc=None, ac=None, extra=()):
    """Run the script on files in tmp_path and return (exit code, figures, stderr)."""
    dc_path = tmp_path / "hbte_dc.txt"
    ac_path = tmp_path / "hbte_ac.txt"
    if dc is not None:
        write_dc(dc_path, *dc)
    if ac is not None:
        write_ac(ac_path, *ac)
    arguments = [sys.executable, str(SCRIPT), "--hbte-dc", str(dc_path), "--bare-dc", str(dc_path),
                 "--hbte-ac", str(ac_path), "--bare-ac", str(ac_path), *extra]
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
