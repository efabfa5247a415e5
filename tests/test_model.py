"""Real-number model of the filter and its bench, against known answers."""
import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from figures import figures_of

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "model"
CHECK_PARAMS = CASES / "model_check_params.txt"


def build(output, *sources):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not installed"
    print(f"building {output.name}")
    result = subprocess.run(
        [iverilog, "-g2012", "-o", str(output), *map(str, sources)],
        capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return output


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return build(folder / "rota_logband_tb.vvp",
                 MODEL / "rota_logband_model.sv", MODEL / "rota_logband_tb.sv")


def run(program, *plusargs):
    vvp = shutil.which("vvp")
    assert vvp, "vvp is not installed"
    print(f"running {program.name} {' '.join(plusargs)}")
    result = subprocess.run(
        [vvp, "-n", str(program), *plusargs],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )
    return result.returncode, result.stdout, figures_of(result.stdout)


def expected_cutoff(code):
    """sqrt(2) I_D / (2 pi C m U_T) of the check's ideal cells."""
    return math.sqrt(2) * 2.5e-6 * (code + 1) / (2 * math.pi * 1e-10 * 0.025)


def butterworth_step(elapsed):
    """Step response of 1 / (s^2 + 2 s + 2), time in units of C m U_T / I_D."""
    return 1 - np.exp(-elapsed) * (np.cos(elapsed) + np.sin(elapsed))


def test_check_passes(bench):
    code, stdout, figures = run(bench, "+mode=check", f"+params={CHECK_PARAMS}",
                                f"+reference={CHECK_PARAMS}")
    assert code == 0, stdout
    assert "FAIL" not in stdout
    assert "PASS" in [line.strip() for line in stdout.splitlines()]
    for k in range(8):
        assert figures[f"check_fc_code{k}_hz"] == pytest.approx(expected_cutoff(k), rel=5e-4)
        assert figures[f"check_dc_code{k}_ua"] == pytest.approx(8.0, rel=1e-3)
        assert figures[f"check_phase_fc_code{k}_deg"] == pytest.approx(-90, abs=0.1)


def test_check_catches_doubled_cm(bench):
    code, stdout, figures = run(bench, "+mode=check",
                                f"+params={CASES / 'model_check_wrong_cm.txt'}",
                                f"+reference={CHECK_PARAMS}")
    assert code != 0
    assert "PASS" not in stdout
    assert "FAIL cutoff at code 3" in stdout
    assert figures["check_fc_code3_hz"] == pytest.approx(expected_cutoff(3) / 2, rel=5e-3)


def test_check_needs_reference(bench):
    code, stdout, _ = run(bench, "+mode=check", f"+params={CHECK_PARAMS}")
    assert code != 0
    assert "FAIL" in stdout


def test_cutoff_mode_one_code(bench):
    code, stdout, figures = run(bench, "+mode=cutoff", "+code=7", f"+params={CHECK_PARAMS}")
    assert code == 0, stdout
    assert figures["model_fc_code7_hz"] == pytest.approx(expected_cutoff(7), rel=2e-4)
    assert figures["model_gain_code7_db"] == pytest.approx(0, abs=1e-3)
    assert "model_fc_code6_hz" not in figures


def test_thd_mode_linear_cells(bench):
    code, stdout, figures = run(bench, "+mode=thd", "+m=0.5", "+freq=100e3",
                                f"+params={CHECK_PARAMS}")
    assert code == 0, stdout
    ratio = 100e3 / expected_cutoff(3)
    assert figures["model_fundamental_ua"] == pytest.approx(4.0 / math.sqrt(1 + ratio ** 4),
                                                            rel=1e-3)
    assert figures["model_thd_dbc"] < -100
    # D_1 carries (I_S + I_Y) / 2 = 9.5 uA at rest, D_2 carries 5.5 uA
    assert 9.5 - 2.0 - 0.2 < figures["model_least_d1_ua"] < 9.5 - 2.0
    assert 5.5 - 2.0 - 0.2 < figures["model_least_d2_ua"] < 5.5 - 2.0


def test_step_mode_waveform(bench, tmp_path):
    waveform = tmp_path / "step.txt"
    code, stdout, figures = run(bench, "+mode=step", "+m=0.8", "+code=3",
                                f"+params={CHECK_PARAMS}", f"+out={waveform}")
    assert code == 0, stdout
    assert figures["model_step_overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi),
                                                                abs=0.01)
    assert figures["model_step_final_ua"] == pytest.approx(14.4, rel=1e-4)

    # 1% settling of the analytic response, with tau = 1e-10 x 0.025 / 10 uA
    tau = 1e-10 * 0.025 / 10e-6
    elapsed = np.linspace(0, 30, 3000001)
    outside = np.nonzero(np.abs(butterworth_step(elapsed) - 1) > 0.01)[0][-1]
    assert figures["model_step_settle_ns"] == pytest.approx(elapsed[outside] * tau * 1e9, abs=2)

    lines = waveform.read_text().splitlines()
    assert lines[0].startswith("#")
    data = np.loadtxt(waveform)
    assert data.shape[1] == 2
    assert data[0, 1] == pytest.approx(8e-6, rel=1e-6)
    after = data[:, 0] > 0
    assert np.max(np.abs((data[after, 1] - 8e-6) / 6.4e-6 - butterworth_step(data[after, 0] / tau))) < 5e-4


def file_with(tmp_path, name, change):
    lines = CHECK_PARAMS.read_text().splitlines()
    path = tmp_path / name
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def replaced(old, new):
    return lambda lines: [new if line == old else line for line in lines]


# each bad file with the message it must stop the run with
BAD_FILES = {
    "garbled": (lambda tmp_path: CASES / "model_garbled.txt", "cannot read the value of 'iy_a'"),
    "missing_name": (lambda tmp_path: CASES / "model_missing_name.txt", "'cm2_f' is missing"),
    "nan": (lambda tmp_path: CASES / "model_nan.txt", "'cm1_f' is not finite"),
    "unknown_name": (lambda tmp_path: file_with(tmp_path, "unknown.txt",
                                                lambda lines: lines + ["cm3_f 1e-10"]),
                     "unknown name 'cm3_f'"),
    "given_twice": (lambda tmp_path: file_with(tmp_path, "twice.txt",
                                               lambda lines: lines + ["cm1_f 1e-10"]),
                    "'cm1_f' is given twice"),
    "negative_current": (lambda tmp_path: file_with(
        tmp_path, "negative.txt", replaced("id_a_code3 1e-05", "id_a_code3 -1e-05")),
        "'id_a_code3' must be positive"),
    "zero_pole": (lambda tmp_path: file_with(
        tmp_path, "zero.txt", replaced("pole_r2_hz_code0 1e+12", "pole_r2_hz_code0 0")),
        "'pole_r2_hz_code0' must be positive"),
    "negative_offset": (lambda tmp_path: file_with(
        tmp_path, "offset.txt", replaced("expander_offset_a 3e-6", "expander_offset_a -3e-6")),
        "'expander_offset_a' must not be negative"),
    "overflow": (lambda tmp_path: file_with(
        tmp_path, "overflow.txt", replaced("ut_v 0.025", "ut_v 1e999")),
        "'ut_v' is not finite"),
    "infinite": (lambda tmp_path: file_with(
        tmp_path, "infinite.txt", replaced("lambda_m 2", "lambda_m -Inf")),
        "'lambda_m' is not finite"),
    "trailing_text": (lambda tmp_path: file_with(
        tmp_path, "trailing.txt", replaced("iin_a 8e-6", "iin_a 8e-6 uA")),
        "more than a name and a value"),
    "unit_suffix": (lambda tmp_path: file_with(
        tmp_path, "suffix.txt", replaced("iin_a 8e-6", "iin_a 8u")),
        "cannot read the value of 'iin_a'"),
    "no_value": (lambda tmp_path: file_with(
        tmp_path, "novalue.txt", replaced("ib_a 7e-6", "ib_a")),
        "'ib_a' has no value"),
    "absent": (lambda tmp_path: tmp_path / "absent.txt", "cannot be opened"),
}


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_bad_parameter_file_stops_the_run(bench, tmp_path, case):
    make, message = BAD_FILES[case]
    path = make(tmp_path)
    if path.parent == tmp_path and path.exists():
        assert path.read_text() != CHECK_PARAMS.read_text()
    code, stdout, figures = run(bench, "+mode=cutoff", "+code=3", f"+params={path}")
    print(stdout)
    assert code != 0
    assert "FAIL parameter file" in stdout
    assert message in stdout
    assert not figures


def test_comments_and_trailing_comments_are_read(bench, tmp_path):
    path = file_with(tmp_path, "comments.txt",
                     lambda lines: ["", "  # indented comment"]
                     + [line.replace("iin_a 8e-6", "iin_a\t8e-6   # mixer DC") for line in lines])
    code, stdout, figures = run(bench, "+mode=step", "+m=0.5", f"+params={path}",
                                f"+out={tmp_path / 'step.txt'}")
    assert code == 0, stdout
    assert figures["model_step_final_ua"] == pytest.approx(12.0, rel=1e-4)


def test_unknown_code_and_input_give_nan(tmp_path):
    program = build(tmp_path / "model_unknown_tb.vvp",
                    MODEL / "rota_logband_model.sv", CASES / "model_unknown_tb.sv")
    code, stdout, figures = run(program, f"+params={CHECK_PARAMS}")
    assert code == 0, stdout
    assert figures["before_code_nan"] == 1
    assert figures["known_code_ua"] == pytest.approx(8.0, rel=1e-4)
    assert figures["unknown_bit_nan"] == 1
    assert figures["code_back_nan"] == 1
    assert figures["restarted_ua"] == pytest.approx(8.0, rel=1e-4)
    assert figures["nan_input_nan"] == 1
    assert figures["restarted_again_ua"] == pytest.approx(8.0, rel=1e-4)
    assert figures["infinite_input_nan"] == 1
