# ==============================================================================
# test_controller_benches.py  controller and reset testbench figures
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import controller  # noqa: E402
import reset  # noqa: E402


def controller_figures(name):
    text = (CASES / name).read_text()
    return controller.figures(text, controller.FIGURES, controller.END_MARKER)


def reset_figures(name):
    text = (CASES / name).read_text()
    return controller.figures(text, reset.FIGURES, reset.END_MARKER)


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def test_known_controller_output():
    assert controller_figures("controller_good.log") == {"failures": 3, "checks": 41}


def test_known_reset_output():
    assert reset_figures("reset_good.log") == {"unknown_outputs": 2, "outputs_checked": 35}


@pytest.mark.parametrize("name", ["controller_missing_line.log", "controller_garbled.log",
                                  "controller_no_end.log"])
def test_bad_controller_output_fails(name):
    with pytest.raises(controller.BenchError):
        controller_figures(name)


def test_bad_reset_output_fails():
    with pytest.raises(controller.BenchError):
        reset_figures("reset_garbled.log")
    without_end = (CASES / "reset_good.log").read_text().replace(reset.END_MARKER, "")
    with pytest.raises(controller.BenchError):
        controller.figures(without_end, reset.FIGURES, reset.END_MARKER)
    without_line = (CASES / "reset_good.log").read_text().replace("outputs_checked = 35\n", "")
    with pytest.raises(controller.BenchError):
        controller.figures(without_line, reset.FIGURES, reset.END_MARKER)


def test_other_benches_marker_or_repeated_line_fails():
    text = (CASES / "controller_good.log").read_text()
    with pytest.raises(controller.BenchError):
        controller.figures(text, reset.FIGURES, reset.END_MARKER)
    with pytest.raises(controller.BenchError):
        controller.figures(text + "failures = 0\n", controller.FIGURES, controller.END_MARKER)
    with pytest.raises(controller.BenchError):
        controller.figures("failures = 0\n" + text, controller.FIGURES, controller.END_MARKER)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(bench_source, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = controller.bench("controller", [f"tests/cases/{bench_source}"],
                              controller.FIGURES, controller.END_MARKER)
    return status, capsys.readouterr().out


def test_figures_of_a_short_bench(tmp_path, monkeypatch, capsys):
    status, printed = run("controller_short_tb.sv", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert printed == "failures = 2\nchecks = 27\n"
    assert (tmp_path / "controller.log").is_file()


@pytest.mark.parametrize("source", ["controller_broken_tb.sv", "controller_fatal_tb.sv",
                                    "controller_early_finish_tb.sv", "controller_absent_tb.sv"])
def test_failed_runs_print_no_figure(source, tmp_path, monkeypatch, capsys):
    status, printed = run(source, tmp_path, monkeypatch, capsys)
    assert status != 0
    assert printed == ""


def test_missing_simulator_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, printed = run("controller_short_tb.sv", tmp_path, monkeypatch, capsys)
    assert status != 0
    assert printed == ""


def test_without_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status = controller.bench("controller", ["tests/cases/controller_short_tb.sv"],
                              controller.FIGURES, controller.END_MARKER)
    assert status == 0
    assert capsys.readouterr().out == "failures = 2\nchecks = 27\n"
