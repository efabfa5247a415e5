"""Grouped noise contributors of tools/noisegroups.tcl against files with known answers."""
import math
import pathlib
import subprocess

import pytest
from figures import figures_of

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "noisegroups.tcl"
NFET = "msky130_fd_pr__nfet_01v8_lvt"

# device totals in A rms, with the group each one belongs to
DEVICES = {
    f"inoise_total.m.xdut.xcore.xd1.xelement.{NFET}": ("elements", 3e-9),
    f"inoise_total.m.xdut.xcore.xm2b.{NFET}": ("elements", 4e-9),
    f"inoise_total.m.xdut.xexpander.xe.{NFET}": ("elements", 2e-9),
    f"inoise_total.m.xdut.xcore.xr2.xpair_s.{NFET}": ("hbte_excess", 1e-9),
    f"inoise_total.m.xdut.xcore.xread1a.{NFET}": ("readout", 5e-9),
    "inoise_total_r.xdut.xcore.xread1a_r.x0.rbody": ("readout", 1e-9),
    f"inoise_total.m.xdut.xcore.xsink2c.{NFET}": ("sinks", 2e-9),
    f"inoise_total.m.xdut.xcore.xloopa.{NFET}": ("loop_mirror", 6e-9),
    f"inoise_total.m.xdut.xinput.xmcg.{NFET}": ("input", 7e-9),
    f"inoise_total.m.xdut.xbias.xmref.{NFET}": ("bias", 8e-9),
    "inoise_total_r.xref.rout": ("bias", 0.5e-9),
    f"inoise_total.m.xdut.xcore.xrailf.{NFET}": ("core", 9e-9),
    f"inoise_total.m.xdut.xcore.x17.{NFET}": ("core", 2e-9),
    f"inoise_total.m.xdut.xexpander.xsource.{NFET}": ("other", 3e-9),
}

# parts of a device that must not be counted again
PARTS = {
    f"inoise_total.m.xdut.xcore.xd1.xelement.{NFET}.id": 3e-9,
    f"inoise_total.m.xdut.xcore.xd1.xelement.{NFET}.1overf": 1e-10,
    "inoise_total_r.xdut.xcore.xread1a_r.x0.rbody_thermal": 1e-9,
    f"onoise_total.m.xdut.xcore.xd1.xelement.{NFET}": 3e-9,
    "dr_db": 50.0,
}


def expected():
    power = {}
    for group, value in DEVICES.values():
        power[group] = power.get(group, 0.0) + value**2
    return power


def write(path, entries):
    print(f"writing {path.name}")
    names = " ".join(name for name, _ in entries)
    values = " ".join(f"{value:.10e}" if isinstance(value, float) else value for _, value in entries)
    path.write_text(f" {names}\n {values}\n")


def good_entries(scale_total=1.0):
    total = math.sqrt(sum(expected().values())) * scale_total
    entries = [("inoise_total", total)]
    entries += [(name, value) for name, (_, value) in DEVICES.items()]
    entries += list(PARTS.items())
    return entries


def run(path):
    print(f"running noisegroups on {path.name}")
    result = subprocess.run(["tclsh", str(SCRIPT), str(path)], capture_output=True, text=True, timeout=60)
    return result.returncode, figures_of(result.stdout), result.stderr


def test_groups_add_known_powers(tmp_path):
    path = tmp_path / "noise_contributions.txt"
    write(path, good_entries())
    code, figures, _ = run(path)
    assert code == 0
    total = sum(expected().values())
    for group, power in expected().items():
        assert figures[f"noise_{group}_na"] == pytest.approx(1e9 * math.sqrt(power), rel=1e-3)
        assert figures[f"noise_{group}_pct"] == pytest.approx(100 * power / total, rel=1e-2)


def test_element_and_excess_are_told_apart(tmp_path):
    path = tmp_path / "noise_contributions.txt"
    write(path, good_entries())
    _, figures, _ = run(path)
    # 3, 4 and 2 nA in the element group against 1 nA of excess, not the other way round
    assert figures["noise_elements_na"] == pytest.approx(math.sqrt(29), rel=1e-3)
    assert figures["noise_hbte_excess_na"] == pytest.approx(1.0, rel=1e-3)


def test_order_of_entries_does_not_matter(tmp_path):
    path = tmp_path / "noise_contributions.txt"
    write(path, list(reversed(good_entries())))
    code, figures, _ = run(path)
    assert code == 0
    assert figures["noise_bias_na"] == pytest.approx(1e9 * math.sqrt(expected()["bias"]), rel=1e-3)


def test_total_that_disagrees_fails(tmp_path):
    path = tmp_path / "noise_contributions.txt"
    write(path, good_entries(scale_total=1.2))
    code, _, stderr = run(path)
    assert code != 0
    assert "of the total" in stderr


def test_missing_file_fails(tmp_path):
    code, figures, stderr = run(tmp_path / "absent.txt")
    assert code != 0
    assert not figures
    assert "not found" in stderr


@pytest.mark.parametrize("index, value", [(3, "1.0e-9x"), (2, "nan")])
def test_bad_value_fails(tmp_path, index, value):
    path = tmp_path / "noise_contributions.txt"
    entries = good_entries()
    entries[index] = (entries[index][0], value)
    write(path, entries)
    code, figures, _ = run(path)
    assert code != 0
    assert not figures


def test_missing_total_fails(tmp_path):
    path = tmp_path / "noise_contributions.txt"
    write(path, good_entries()[1:])
    code, _, stderr = run(path)
    assert code != 0
    assert "inoise_total" in stderr


def test_short_row_fails(tmp_path):
    path = tmp_path / "noise_contributions.txt"
    write(path, good_entries())
    text = path.read_text().splitlines()
    path.write_text(text[0] + "\n" + " ".join(text[1].split()[:-2]) + "\n")
    code, _, _ = run(path)
    assert code != 0
