"""Drawn device area of tools/device_area.tcl against blocks with known sums."""
import pathlib
import subprocess

import pytest
from figures import figures_of

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "device_area.tcl"
CASES = ROOT / "tests" / "cases"
LEAF = CASES / "device_area_leaf.spice"
TOP = CASES / "device_area_top.spice"

# 4 x 2 + 10 x 0.5 + 3 x 1 x 1 + 10 x 20 + 0.35 x 100
LEAF_AREA = 251.0
# two leaves and 2 x 3 of its own
TOP_AREA = 2 * LEAF_AREA + 6.0


def run(*paths, cwd=ROOT):
    print(f"running device_area on {', '.join(pathlib.Path(p).name for p in paths) or 'the block files'}")
    result = subprocess.run(["tclsh", str(SCRIPT), *map(str, paths)], capture_output=True, text=True,
                            timeout=60, cwd=cwd)
    return result.returncode, figures_of(result.stdout), result.stderr


def test_leaf_sums_each_device_rule():
    code, figures, _ = run(LEAF)
    assert code == 0
    assert figures["area_leaf_um2"] == pytest.approx(LEAF_AREA)
    assert figures["area_total_um2"] == pytest.approx(LEAF_AREA)


@pytest.mark.parametrize("paths", [(TOP, LEAF), (LEAF, TOP)], ids=["top_first", "leaf_first"])
def test_two_instances_double_the_leaf(paths):
    code, figures, _ = run(*paths)
    assert code == 0
    assert figures["area_leaf_um2"] == pytest.approx(LEAF_AREA)
    assert figures["area_top_um2"] == pytest.approx(TOP_AREA)
    # the leaf sits inside the top, so the total counts it once through the top
    assert figures["area_total_um2"] == pytest.approx(TOP_AREA)


def test_blocks_that_nothing_holds_add_up(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text("* Second top block\n.subckt other a vss\n"
                     "XR1 a vss vss sky130_fd_pr__res_high_po_0p35 l=20\n.ends other\n")
    code, figures, _ = run(TOP, LEAF, other)
    assert code == 0
    assert figures["area_other_um2"] == pytest.approx(7.0)
    assert figures["area_total_um2"] == pytest.approx(TOP_AREA + 7.0)


def test_project_blocks_hold_their_elements():
    code, figures, _ = run()
    assert code == 0
    assert figures["area_rota_hbte_um2"] > 0
    # rota_core holds four HBTEs, and the top level holds every other block
    assert figures["area_rota_core_um2"] > 4 * figures["area_rota_hbte_um2"]
    parts = sum(figures[f"area_rota_{name}_um2"] for name in ("bias", "input", "core", "expander"))
    assert figures["area_rota_logband_um2"] == pytest.approx(parts, abs=0.02)
    assert figures["area_total_um2"] == pytest.approx(figures["area_rota_logband_um2"])


def test_garbled_case_fails():
    code, figures, stderr = run(CASES / "device_area_garbled.spice")
    assert code != 0
    assert "area_total_um2" not in figures
    assert "4u0" in stderr


@pytest.mark.parametrize("line", [
    "XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58",
    "XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=-2 l=4",
    "XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=nan",
    "XD1 a vss sky130_fd_pr__diode_pw2nd_05v5 area=1",
    "R1 a b 10k",
    "Cbad a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
    "Xleaf a b a b leaf m=2",
    "Xmissing a b nothing_defined",
], ids=["no_length", "negative", "nan", "unknown_kit_device", "ideal_resistor", "capacitor_model",
        "multiplier_on_block", "undefined_block"])
def test_unreadable_line_fails(tmp_path, line):
    block = tmp_path / "bad.spice"
    block.write_text(f"* Bad block\n.subckt bad a b vss\n{line}\n.ends bad\n")
    code, figures, stderr = run(block, LEAF)
    assert code != 0
    assert not figures.get("area_total_um2")
    assert stderr.strip()


def test_missing_file_fails(tmp_path):
    code, figures, stderr = run(LEAF, tmp_path / "absent.spice")
    assert code != 0
    assert not figures
    assert "not found" in stderr


def test_unclosed_block_fails(tmp_path):
    block = tmp_path / "open.spice"
    block.write_text("* Open block\n.subckt open a vss\nXR1 a vss vss sky130_fd_pr__res_high_po_0p35 l=20\n")
    code, _, stderr = run(block)
    assert code != 0
    assert ".ends" in stderr


def test_loop_fails(tmp_path):
    block = tmp_path / "loop.spice"
    block.write_text("* Loop\n.subckt one a\nXtwo a two\n.ends one\n.subckt two a\nXone a one\n.ends two\n")
    code, _, stderr = run(block)
    assert code != 0
    assert "loop" in stderr
