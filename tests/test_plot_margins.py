# ----------------------------------------------------------------------------
# test_plot_margins.py  self-test decision margins plot
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import pytest

from script_checks import figures, one_line_error

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES  = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "plot_margins.py")
RUN    = os.path.join(CASES, "margins_run")
sys.path.insert(0, CASES)

from gen_margin_cases import CONDITIONS

# median and lowest margins in mV and wrong decisions of the generated samples
KNOWN = {
    "ss_hot":  {"pass": (4.0, -1.5), "fail": (12.0, 9.0), "wrong": 1},
    "ss_cold": {"pass": (10.0, 8.0), "fail": (11.0, 7.0), "wrong": 0},
    "ff_cold": {"pass": (9.0, 5.5), "fail": (13.0, 10.5), "wrong": 0},
}


def run(folder, output, samples="3"):
    command = [sys.executable, SCRIPT, str(folder), str(output)]
    if samples is not None:
        command += ["--samples", samples]
    return subprocess.run(command, capture_output=True, text=True)


def copy_run(tmp_path):
    target = tmp_path / "run"
    shutil.copytree(RUN, target)
    return target


def sample(run_folder, corner, number):
    return run_folder / "spec" / "selftest" / f"{corner}_{CONDITIONS}_sample_{number}"


def edit_log(run_folder, corner, number, edit):
    path = sample(run_folder, corner, number) / "post.log"
    path.write_text(edit(path.read_text()))
    return path


# ----------------------------------------------------------------------------
# known answer
# ----------------------------------------------------------------------------

def test_known_medians_and_worst(tmp_path):
    output = tmp_path / "margins.png"
    values = figures(run(RUN, output))
    for corner, known in KNOWN.items():
        assert values[f"{corner}_samples"] == 3
        assert values[f"{corner}_wrong"] == known["wrong"]
        for kind in ("pass", "fail"):
            median, worst = known[kind]
            assert values[f"{corner}_{kind}_margin_median_mv"] == pytest.approx(median, abs=1e-6)
            assert values[f"{corner}_{kind}_margin_worst_mv"] == pytest.approx(worst, abs=1e-6)
    with open(output, "rb") as handle:
        assert handle.read(8) == b"\x89PNG\r\n\x1a\n"


def test_samples_beyond_the_count_are_kept(tmp_path):
    values = figures(run(RUN, tmp_path / "margins.png", samples="2"))
    assert values["ss_hot_samples"] == 3
    assert values["ss_hot_pass_margin_worst_mv"] == pytest.approx(-1.5)


def test_other_corners_and_benches_are_not_read(tmp_path):
    run_folder = copy_run(tmp_path)
    (run_folder / "spec" / "selftest" / f"tt_{CONDITIONS}_sample_1").mkdir()
    (run_folder / "spec" / "sparam" / "ss_hot").mkdir(parents=True)
    values = figures(run(run_folder, tmp_path / "margins.png"))
    assert values["ss_hot_samples"] == 3


# ----------------------------------------------------------------------------
# bad runs
# ----------------------------------------------------------------------------

def test_sample_without_post_log_fails(tmp_path):
    run_folder = copy_run(tmp_path)
    (sample(run_folder, "ss_cold", 2) / "post.log").unlink()
    stderr = one_line_error(run(run_folder, tmp_path / "margins.png"))
    assert "ss_cold" in stderr and "sample_2/post.log: file not found" in stderr
    assert not (tmp_path / "margins.png").exists()


def test_fewer_samples_than_asked_fails(tmp_path):
    stderr = one_line_error(run(RUN, tmp_path / "margins.png", samples="4"))
    assert "ss_hot has 3 samples, 4 needed" in stderr
    assert not (tmp_path / "margins.png").exists()


def test_default_count_is_forty(tmp_path):
    assert "3 samples, 40 needed" in one_line_error(run(RUN, tmp_path / "margins.png", samples=None))


def test_missing_corner_fails(tmp_path):
    run_folder = copy_run(tmp_path)
    for number in (1, 2, 3):
        shutil.rmtree(sample(run_folder, "ff_cold", number))
    assert "ff_cold has 0 samples" in one_line_error(run(run_folder, tmp_path / "margins.png"))


@pytest.mark.parametrize("edit, fault", [
    (lambda text: text.replace("fail_margin_mv = 12.000", "fail_margin_mv = 12.0x0"),
     "line 4: fail_margin_mv is not a number"),
    (lambda text: text.replace("fail_margin_mv = 12.000", "fail_margin_mv = "), "line 4 is garbled"),
    (lambda text: text.replace("fail_margin_mv = 12.000", "**** timestep too small"), "line 4 is garbled"),
    (lambda text: text.replace("fail_margin_mv = 12.000\n", ""), "no fail_margin_mv line"),
    (lambda text: text.replace("pass_margin_mv = -1.500", "pass_margin_mv = nan"), "not finite"),
    (lambda text: text + "correct = 1\n", "correct is repeated"),
    (lambda text: text.replace("correct = 0", "correct = 0.5"), "not 0 or 1"),
    (lambda text: text.rstrip("\n"), "newline"),
    (lambda text: "", "no correct line"),
])
def test_damaged_post_log_fails(tmp_path, edit, fault):
    run_folder = copy_run(tmp_path)
    path = edit_log(run_folder, "ss_hot", 1, edit)
    stderr = one_line_error(run(run_folder, tmp_path / "margins.png"))
    assert str(path) in stderr and fault in stderr
    assert not (tmp_path / "margins.png").exists()


def test_samples_at_two_conditions_fail(tmp_path):
    run_folder = copy_run(tmp_path)
    shutil.copytree(sample(run_folder, "ss_cold", 1),
                    run_folder / "spec" / "selftest" / "ss_cold_vdd_1.26_sample_1")
    assert "ss_cold holds samples at 2 sets of conditions" in one_line_error(
        run(run_folder, tmp_path / "margins.png"))


def test_run_without_selftest_fails(tmp_path):
    assert "spec/selftest missing" in one_line_error(run(tmp_path, tmp_path / "margins.png"))


@pytest.mark.parametrize("count", ["0", "-3", "x"])
def test_bad_sample_count_fails(tmp_path, count):
    assert "--samples" in one_line_error(run(RUN, tmp_path / "margins.png", samples=count))


def test_unwritable_output_fails(tmp_path):
    assert "absent" in one_line_error(run(RUN, tmp_path / "absent" / "margins.png"))
