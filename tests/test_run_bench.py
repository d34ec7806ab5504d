"""Known-answer tests of the bench runner: the dc ramp, its windows and the attempts."""
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import run_bench  # noqa: E402

LEVELS = {"vth_fall_v": 1.00, "ready_fall_v": 0.80, "ready_rise_v": 0.84, "vth_rise_v": 1.04}


# dc ramp

def test_fast_ramp_times():
    print("checking the fast ramp's corners at a 1.2 V top")
    points = run_bench.ramp_points(1.2)
    times = [time * 1e6 for time, _ in points]
    levels = [level for _, level in points]
    assert levels == pytest.approx([0.0, 1.2, 1.2, 1.12, 0.4, 1.12, 1.2])
    # 10 mV/us above 1.12 V, 4 mV/us below
    assert times == pytest.approx([0, 10, 70, 78, 258, 438, 446])


def test_window_slows_only_its_span():
    print("checking one slow window on the way down")
    points = run_bench.ramp_points(1.2, [(0.99, 1.02, 0.2e3)])
    steps = {(round(a[1], 4), round(b[1], 4)): (b[0] - a[0]) * 1e6 for a, b in zip(points, points[1:])}
    assert steps[(1.12, 1.02)] == pytest.approx(25.0)
    assert steps[(1.02, 0.99)] == pytest.approx(150.0)
    assert steps[(0.99, 0.4)] == pytest.approx(147.5)
    assert steps[(0.4, 1.12)] == pytest.approx(180.0)


def test_window_above_the_top_is_clipped():
    print("checking that a window past the top ends at the top")
    points = run_bench.ramp_points(1.14, [], [(1.12, 1.3, 1e3)])
    assert max(level for _, level in points) == pytest.approx(1.14)
    assert points[-1][0] - points[-2][0] == pytest.approx(0.02 / 1e3)


def test_slow_windows_reach_past_each_level_on_the_lagging_side():
    print("checking that a falling level's window reaches up and a rising one's down")
    windows = run_bench.slow_windows(LEVELS)
    low, high, rate = windows["vth_fall_v"]
    assert (low, high, rate) == pytest.approx((0.994, 1.028, 0.2e3))
    low, high, rate = windows["ready_rise_v"]
    assert (low, high, rate) == pytest.approx((0.775, 0.846, 0.05e3))
    low, high, _ = windows["ready_fall_v"]
    assert (low, high) == pytest.approx((0.794, 0.845))
    low, high, _ = windows["vth_rise_v"]
    assert (low, high) == pytest.approx((1.012, 1.046))


def test_levels_inside_their_windows_pass():
    print("checking levels 5 mV inside each window's first edge")
    assert run_bench.outside_windows({"vth_fall_v": 1.02, "ready_fall_v": 0.84, "ready_rise_v": 0.78,
                                      "vth_rise_v": 1.02}, run_bench.slow_windows(LEVELS)) == []
    windows = run_bench.slow_windows(LEVELS)
    levels = {"vth_fall_v": 1.02, "ready_fall_v": 0.84, "ready_rise_v": 0.78, "vth_rise_v": 1.02}
    run_bench.check_windows(levels, windows)


@pytest.mark.parametrize("name, level", [
    ("vth_fall_v", 1.0255),      # 2.5 mV below the window's top, where the slow ramp starts
    ("vth_fall_v", 0.990),       # below the window
    ("ready_rise_v", 0.777),     # 2 mV above the window's bottom, where the slow ramp starts
    ("ready_rise_v", 0.850),     # above the window
])
def test_levels_near_the_first_edge_or_outside_fail(name, level):
    print(f"checking that {name} at {level} V fails")
    windows = run_bench.slow_windows(LEVELS)
    levels = {"vth_fall_v": 1.02, "ready_fall_v": 0.84, "ready_rise_v": 0.78, "vth_rise_v": 1.02}
    levels[name] = level
    with pytest.raises(measure.MeasureError):
        run_bench.check_windows(levels, windows)


@pytest.mark.parametrize("name, level, low, high", [
    ("vth_fall_v", 1.0265, 0.994, 1.056),       # near the top: widened upwards from the top
    ("vth_fall_v", 0.990, 0.962, 1.028),        # below the bottom: widened downwards
    ("ready_rise_v", 0.776, 0.710, 0.846),      # near the bottom: widened downwards from the bottom
    ("ready_rise_v", 0.850, 0.775, 0.915),      # above the top: widened upwards
])
def test_level_outside_widens_its_window_on_that_side(name, level, low, high):
    print(f"checking that {name} at {level} V widens its window to {low} V to {high} V")
    windows = run_bench.slow_windows(LEVELS)
    levels = {"vth_fall_v": 1.02, "ready_fall_v": 0.84, "ready_rise_v": 0.78, "vth_rise_v": 1.02}
    levels[name] = level
    assert run_bench.outside_windows(levels, windows) == [name]
    widened = run_bench.widened_windows(levels, windows)
    assert widened[name][:2] == pytest.approx((low, high))
    assert {key: value for key, value in widened.items() if key != name} == \
        {key: value for key, value in windows.items() if key != name}
    run_bench.check_windows(levels, widened)


def test_rail_lines_end_after_the_ramp():
    print("checking the rail source and its stop time")
    lines = run_bench.rail_lines([(0.0, 0.0), (10e-6, 1.2)])
    assert lines[0] == "Vrail vmon 0 PWL(0 0.000000 1e-05 1.200000)"
    assert lines[1] == ".csparam ramp_end=2e-05"


# Deck and settings

def test_settings_start_with_the_bench_own_and_hold_each_once():
    print("checking the order of the integration settings")
    assert run_bench.settings_for("dc") == ["method=gear", "method=trap", "method=gear reltol=1e-4"]
    assert run_bench.settings_for("por") == ["method=trap", "method=gear", "method=gear reltol=1e-4"]
    assert run_bench.settings_for("bg_dc") == ["method=gear reltol=1e-4", "method=trap", "method=gear"]


def test_header_comes_after_the_deck(monkeypatch):
    print("checking that the corner's header follows the deck, so its parameters win")
    monkeypatch.setenv("PDK_ROOT", "/kit")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    lines = run_bench.deck_text("por bench", "/project/benches/por.sp", "method=gear").splitlines()
    assert lines[0] == "* por bench, method=gear"
    assert lines[1] == ".include /run/cells.spice"
    assert lines.index(".include /project/benches/por.sp") < lines.index(".include /run/header.spice")
    assert lines[-1] == ".option method=gear"


def test_unknown_bench_is_refused(capsys):
    print("checking that a bench without a deck is refused")
    assert run_bench.main(["nokit_bench"]) == 2
    assert run_bench.main([]) == 2


# The deck's record of its analyses

def test_reached_end_counts_finished_analyses(tmp_path):
    print("checking two analyses that reach their stop times")
    (tmp_path / "reached.txt").write_text("search 1.5e-04 1.5e-04\nramp 3.0e-05 3e-05\n")
    assert run_bench.reached_end(tmp_path) == 2


@pytest.mark.parametrize("text", [
    None, "", "ramp 1e-05\n", "ramp soon 3e-05\n", "search 1.5e-04 1.5e-04\nramp 2.9e-05 3e-05\n",
])
def test_reached_end_missing_garbled_or_short_fails(tmp_path, text):
    print(f"checking that a record of {text!r} fails")
    if text is not None:
        (tmp_path / "reached.txt").write_text(text)
    with pytest.raises(run_bench.RunError):
        run_bench.reached_end(tmp_path)


def test_logged_figures_keep_plain_lines_and_the_last_value(tmp_path):
    print("checking the figures that a block deck prints")
    log = tmp_path / "run.log"
    log.write_text("tdel_fall_us = 1.5\nt_low = 6.4e-06 at= 1e-06\nNo. of Data Rows : 42\n"
                   "  tdel_fall_us =  1.1015e+00\nratio = -2.5E-01\n")
    assert run_bench.logged_figures(log) == pytest.approx({"tdel_fall_us": 1.1015, "ratio": -0.25})


def test_logged_figures_without_a_figure_fail(tmp_path):
    print("checking that a log with no figure fails")
    log = tmp_path / "run.log"
    log.write_text("Circuit: * filter\nNo. of Data Rows : 42\n")
    with pytest.raises(measure.MeasureError):
        run_bench.logged_figures(log)


# Attempts, with a stand-in for ngspice

FAKE_NGSPICE = """#!{python}
import sys
from pathlib import Path
deck = Path(sys.argv[-1]).read_text()
failing = {failing!r}
setting = [line for line in deck.splitlines() if line.startswith(".option")][-1][len(".option "):]
if setting in failing:
    print("doAnalyses: TRAN:  Timestep too small; time = 1.4e-05, timestep = 1.25e-19")
    print("tran simulation(s) aborted")
    Path("reached.txt").write_text("pulse 1.4e-05 1.4e-05\\n")
elif setting in {short!r}:
    Path("reached.txt").write_text("pulse 1.0e-05 1.4e-05\\n")
else:
    Path("reached.txt").write_text("pulse 1.4e-05 1.4e-05\\n")
print("tdel_fall_us = 1.1")
print("tdel_rise_us = " + ("0.7" if "gear" in setting else "0.8"))
"""


def fake_run(tmp_path, monkeypatch, failing=(), short=()):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    ngspice = bin_folder / "ngspice"
    ngspice.write_text(FAKE_NGSPICE.format(python=sys.executable, failing=list(failing), short=list(short)))
    ngspice.chmod(0o755)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", "/kit")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(run_folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(run_folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder))
    return run_bench.main(["flt_delay"])


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    return figures


def test_first_attempt_that_finishes_gives_the_figures(tmp_path, monkeypatch, capsys):
    print("checking a run that finishes at once")
    assert fake_run(tmp_path, monkeypatch) == 0
    figures = printed(capsys)
    assert figures["attempts"] == 1
    assert figures["tdel_rise_us"] == pytest.approx(0.8)


def test_stopped_run_is_run_again_with_the_next_setting(tmp_path, monkeypatch, capsys):
    print("checking a run that stops on the time step with the trapezoidal rule")
    assert fake_run(tmp_path, monkeypatch, failing=["method=trap"]) == 0
    figures = printed(capsys)
    assert figures["attempts"] == 2
    assert figures["tdel_rise_us"] == pytest.approx(0.7)


def test_run_ending_short_is_run_again(tmp_path, monkeypatch, capsys):
    print("checking a run whose analysis ends before its stop time without a message")
    assert fake_run(tmp_path, monkeypatch, short=["method=trap", "method=gear"]) == 0
    assert printed(capsys)["attempts"] == 3


def test_run_that_no_setting_finishes_fails(tmp_path, monkeypatch, capsys):
    print("checking a run that stops with every setting")
    failing = ["method=trap", "method=gear", "method=gear reltol=1e-4"]
    assert fake_run(tmp_path, monkeypatch, failing=failing) == 1
    assert "attempts" not in printed(capsys)
