"""Known-answer tests of the bench measurements."""
import bisect
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

EDGE = 1e-9
FALL, RISE = 1.02, 1.06


# Synthetic waveforms

def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_bounce(folder, high=1.25, low=1.17, peak=0.03):
    (folder / "bounce.txt").write_text(f"vmon_high {high}\nvmon_low {low}\nbank_peak_a {peak}\n")


def sampled(corners, point):
    """Piecewise-linear value through the corners, held flat past either end."""
    times = [time for time, _ in corners]
    index = bisect.bisect_left(times, point)
    if index == 0:
        return corners[0][1]
    if index == len(corners):
        return corners[-1][1]
    (x0, y0), (x1, y1) = corners[index - 1], corners[index]
    return y1 if x1 == x0 else y0 + (y1 - y0) * (point - x0) / (x1 - x0)


def states(edges, high=True):
    """Corners of a state between 1 and 0 that toggles at each edge, in 1 ns."""
    corners = [(0.0, float(high))]
    for edge in edges:
        corners += [(edge - EDGE / 2, float(high)), (edge + EDGE / 2, float(not high))]
        high = not high
    return corners


def bumps(*peaks, width=0.1e-6):
    """Triangles of the given (time, height) over a zero baseline."""
    corners = [(0.0, 0.0)]
    for time, height in sorted(peaks):
        corners += [(time - width / 2, 0.0), (time, height), (time + width / 2, 0.0)]
    return corners


def corner_times(stop, *corner_lists, step=None):
    times = {0.0, stop}
    if step:
        times.update(index * step for index in range(int(stop / step) + 1))
    for corners in corner_lists:
        times.update(time for time, _ in corners if 0.0 <= time <= stop)
    return sorted(times)


def monitor_rows(source, edges, stop, high=True, floor=0.0, extra=None, step=None):
    """Time, source, rail and RST_N at every corner. RST_N follows the rail while released."""
    state = states(edges, high)
    extra = extra or bumps()
    rows = []
    for time in corner_times(stop, source, state, extra, step=step):
        rail = sampled(source, time)
        share = sampled(state, time)
        rows.append((time, rail, rail, share * rail + (1 - share) * floor + sampled(extra, time)))
    return rows


def search_file(folder, fall=FALL, rise=RISE, top=1.2, bottom=0.9, edges=None, high=True):
    """Slow ramp of the rail from the top down to the bottom and back, at 5 mV/us."""
    slope = 5e3
    down = 5e-6 + (top - bottom) / slope
    rail = [(0.0, top), (5e-6, top), (down, bottom), (down + (top - bottom) / slope, top)]
    stop = rail[-1][0] + 5e-6
    if edges is None:
        edges = [5e-6 + (top - fall) / slope, down + (rise - bottom) / slope]
    state = states(edges, high)
    rows = []
    for time in corner_times(stop, rail, state):
        level = sampled(rail, time)
        rows.append((time, level, sampled(state, time) * level))
    write_table(folder / "search.txt", ["time", "rail", "good"], rows)
    return edges


def sweep_rows(level_fall, level_rise, top=1.2, bottom=0.4, step=0.001, ready=(0.7805, 0.8305)):
    """Rail sweep from the top down to the bottom and back up, with reset and ready switching."""
    count = int(round((top - bottom) / step))
    rails = [top - index * step for index in range(count + 1)]
    rails += [bottom + index * step for index in range(1, count + 1)]
    rows = []
    for index, rail in enumerate(rails):
        falling = index <= count
        level = level_fall if falling else level_rise
        ready_level = ready[0] if falling else ready[1]
        rows.append((float(index), rail, rail if rail > level else 0.0,
                     rail if rail > ready_level else 0.0, 0.65, 0.5 * rail, 0.55))
    return rows


SWEEP_HEADER = ["v-sweep", "rail", "rst", "ready", "vref", "tap", "a"]


def sweep_files(folder, level_fall, level_rise, **options):
    write_table(folder / "dc_sweep.txt", SWEEP_HEADER,
                sweep_rows(level_fall, level_rise, **options))


# Primitives

def test_crossing_of_a_ramp_in_both_directions():
    time = [0.0, 1.0, 2.0, 3.0]
    print("checking rising and falling crossings of a ramp")
    assert measure.crossings(time, [0.0, 1.0, 2.0, 3.0], 1.5, "rise") == pytest.approx([1.5])
    assert measure.crossings(time, [3.0, 2.0, 1.0, 0.0], 0.5, "fall") == pytest.approx([2.5])
    assert measure.crossings(time, [0.0, 1.0, 2.0, 3.0], 1.5, "fall") == []


def test_relative_crossing_follows_the_rail():
    time = [0.0, 1.0, 2.0]
    rail = [1.0, 2.0, 2.0]
    signal = [0.0, 0.0, 2.0]
    print("checking a crossing through half of a moving rail")
    assert measure.relative_crossings(time, signal, rail, 0.5, "rise") == pytest.approx([1.5])


def test_values_at_agree_with_value_at():
    x = [0.0, 1.0, 2.0, 4.0]
    y = [0.0, 2.0, -1.0, 3.0]
    points = [0.0, 0.5, 1.5, 3.0, 4.0, 0.25]
    print("checking the one-pass interpolation against the single-point one")
    assert measure.values_at(x, y, points) == pytest.approx([measure.value_at(x, y, point) for point in points])
    assert measure.values_at(x, y, [0.5, 3.0]) == pytest.approx([1.0, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.values_at(x, y, [1.0, 5.0])


def test_value_outside_the_waveform_fails():
    print("checking that interpolation outside the waveform fails")
    with pytest.raises(measure.MeasureError):
        measure.value_at([0.0, 1.0], [0.0, 1.0], 2.0)


def test_window_mean_known_answer():
    print("checking the trapezoid mean with interpolated ends")
    x, y = [0.0, 1.0, 3.0], [0.0, 2.0, 2.0]
    # Ends at 1.0 and 2.0, area 0.75 + 2.0 over 1.5
    assert measure.window_mean(x, y, 0.5, 2.0) == pytest.approx(2.75 / 1.5)
    assert measure.window_mean(x, y, 0.0, 3.0) == pytest.approx(5.0 / 3.0)


def test_window_mean_weights_uneven_steps():
    print("checking that a long step weighs more than a short one")
    x, y = [0.0, 0.1, 1.0], [1.0, 0.0, 0.0]
    assert measure.window_mean(x, y, 0.0, 1.0) == pytest.approx(0.05)


@pytest.mark.parametrize("start,stop", [(-0.5, 1.0), (0.5, 3.5), (2.0, 1.0), (1.0, 1.0)])
def test_window_mean_outside_the_waveform_fails(start, stop):
    print(f"checking that a mean over {start} to {stop} fails")
    with pytest.raises(measure.MeasureError):
        measure.window_mean([0.0, 1.0, 3.0], [0.0, 2.0, 2.0], start, stop)


# Readers

def test_missing_table_fails(tmp_path):
    print("checking that a missing table fails")
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt")


def test_garbled_table_fails(tmp_path):
    print("checking that a table with a word for a number fails")
    path = tmp_path / "tran.txt"
    path.write_text("time rail rst\n0 1.2 1.2\n1e-9 1.2 oops\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_short_row_fails(tmp_path):
    print("checking that a table with a short row fails")
    path = tmp_path / "tran.txt"
    path.write_text("time rail rst\n0 1.2 1.2\n1e-9 1.2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_garbled_scalars_fail(tmp_path):
    print("checking that a scalar line with an extra field fails")
    path = tmp_path / "bounce.txt"
    path.write_text("vmon_high 1.2 extra\n")
    with pytest.raises(measure.MeasureError):
        measure.read_scalars(path)


def test_bounce_known_answer(tmp_path):
    print("checking bounce and bank current scaling")
    write_bounce(tmp_path, high=1.21, low=1.15, peak=0.004)
    figures = measure.bounce_figures(tmp_path)
    assert figures["bounce_mv"] == pytest.approx(60.0)
    assert figures["bank_peak_ma"] == pytest.approx(4.0)


def test_bounce_lacking_a_scalar_fails(tmp_path):
    print("checking that a bounce file without the bank current fails")
    (tmp_path / "bounce.txt").write_text("vmon_high 1.2\nvmon_low 1.1\n")
    with pytest.raises(measure.MeasureError):
        measure.bounce_figures(tmp_path)


# Threshold search

def test_search_thresholds_known_answer(tmp_path):
    print("checking the thresholds read at the comparator's output")
    search_file(tmp_path)
    levels = measure.search_thresholds(tmp_path)
    assert levels["vth_fall_v"] == pytest.approx(FALL, abs=1e-4)
    assert levels["vth_rise_v"] == pytest.approx(RISE, abs=1e-4)


def test_search_takes_the_first_fall_and_the_first_rise_after_it(tmp_path):
    print("checking that chatter after the rising threshold is ignored")
    # Add a fall at 1.08 V and a rise at 1.10 V on the way back up
    edges = search_file(tmp_path)
    search_file(tmp_path, edges=edges + [edges[1] + 4e-6, edges[1] + 8e-6])
    levels = measure.search_thresholds(tmp_path)
    assert levels["vth_fall_v"] == pytest.approx(FALL, abs=1e-4)
    assert levels["vth_rise_v"] == pytest.approx(RISE, abs=1e-4)


def test_search_skips_the_power_up(tmp_path):
    print("checking that the search reads its levels only after the rail leaves its top")
    rows = []
    for step in range(1451):
        time = step * 0.1e-6
        if time <= 10e-6:
            rail = 1.2 * time / 10e-6
        elif time <= 25e-6:
            rail = 1.2
        elif time <= 85e-6:
            rail = 1.2 - 5e3 * (time - 25e-6)
        else:
            rail = 0.9 + 5e3 * (time - 85e-6)
        # A glitch high at 0.5 V during the power-up, then released at 20 us
        good = 2.0e-6 <= time <= 3.0e-6 or 20e-6 <= time < 61e-6 or time >= 117e-6
        rows.append((time, rail, rail if good else 0.0))
    write_table(tmp_path / "search.txt", ["time", "rail", "good"], rows)
    levels = measure.search_thresholds(tmp_path)
    assert levels["vth_fall_v"] == pytest.approx(1.02, abs=1e-3)
    assert levels["vth_rise_v"] == pytest.approx(1.06, abs=1e-3)


def test_search_that_never_falls_has_no_crossing(tmp_path):
    print("checking that a comparator stuck high gives no crossing")
    search_file(tmp_path, edges=[])
    with pytest.raises(measure.NoCrossing):
        measure.search_thresholds(tmp_path)


def test_search_that_never_rises_again_has_no_crossing(tmp_path):
    print("checking that a comparator that stays low after its fall gives no crossing")
    edges = search_file(tmp_path)
    search_file(tmp_path, edges=edges[:1])
    with pytest.raises(measure.NoCrossing):
        measure.search_thresholds(tmp_path)


def test_search_starting_low_fails(tmp_path):
    print("checking that a comparator low at the start of the search fails")
    search_file(tmp_path, edges=[], high=False)
    with pytest.raises(measure.MeasureError) as caught:
        measure.search_thresholds(tmp_path)
    assert not isinstance(caught.value, measure.NoCrossing)


def test_search_missing_or_garbled_fails(tmp_path):
    print("checking that a missing or garbled search fails")
    with pytest.raises(measure.MeasureError):
        measure.search_thresholds(tmp_path)
    (tmp_path / "search.txt").write_text("time rail good\n0 1.2 1.2\n1e-6 1.2 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.search_thresholds(tmp_path)


# DC sweep

def test_dc_thresholds_and_hysteresis(tmp_path):
    print("checking the DC thresholds, ready's levels and the hysteresis")
    sweep_files(tmp_path, 1.0205, 1.0605)
    figures = measure.figures_dc(tmp_path)
    print("dc figures", figures)
    assert figures["vth_fall_v"] == pytest.approx(1.0205, abs=1e-4)
    assert figures["vth_rise_v"] == pytest.approx(1.0605, abs=1e-4)
    assert figures["hyst_mv"] == pytest.approx(40.0, abs=0.2)
    assert figures["ready_fall_v"] == pytest.approx(0.7805, abs=1e-4)
    assert figures["ready_rise_v"] == pytest.approx(0.8305, abs=1e-4)


def test_dc_low_rail_and_ready_margin_known_answer(tmp_path):
    print("checking the low-rail figures and ready's margin on a clean sweep")
    sweep_files(tmp_path, FALL, RISE)
    figures = measure.figures_dc(tmp_path)
    print("dc figures", figures)
    assert figures["low_rail_rst_v"] == 0.0
    assert figures["low_rail_releases"] == 0
    # vref 0.65 V against a tap at half the rail
    assert figures["ready_fall_margin_mv"] == pytest.approx(259.75, abs=0.3)
    assert figures["ready_rise_margin_mv"] == pytest.approx(234.75, abs=0.3)
    assert figures["ready_margin_mv"] == pytest.approx(234.75, abs=0.3)


@pytest.mark.parametrize("halves, releases", [((True, False), 1), ((False, True), 1), ((True, True), 2)])
def test_dc_second_release_at_a_low_rail(tmp_path, halves, releases):
    print("checking that a release of RST_N between 0.60 V and 0.65 V is found in", halves)
    rows = sweep_rows(FALL, RISE)
    bottom = min(range(len(rows)), key=lambda index: rows[index][1])
    changed = []
    for index, row in enumerate(rows):
        in_down = index <= bottom
        if 0.6 <= row[1] <= 0.65 and (halves[0] if in_down else halves[1]):
            row = (row[0], row[1], row[1]) + row[3:]
        changed.append(row)
    write_table(tmp_path / "dc_sweep.txt", SWEEP_HEADER, changed)
    figures = measure.figures_dc(tmp_path)
    assert figures["low_rail_rst_v"] == pytest.approx(0.65, abs=1e-3)
    assert figures["low_rail_releases"] == releases
    # The thresholds stay at the crossings nearest the top
    assert figures["vth_fall_v"] == pytest.approx(FALL, abs=1e-3)
    assert figures["vth_rise_v"] == pytest.approx(RISE, abs=1e-3)


def test_dc_ramp_skips_its_power_up_and_hold(tmp_path):
    print("checking that the ramp's power-up from 0 V and its hold at the top are left out")
    sweep = sweep_rows(FALL, RISE)
    # 0 V to 1.2 V in 10 steps with reset and ready low, then 5 points held at the top
    prefix = [(0.0, 0.1 * index * 1.2, 0.0, 0.0, 0.0, 0.05 * index * 1.2, 0.0) for index in range(10)]
    prefix += [(0.0, 1.2, 1.2, 1.2, 0.65, 0.6, 0.55)] * 5
    rows = [(float(index),) + row[1:] for index, row in enumerate(prefix + sweep)]
    write_table(tmp_path / "dc_sweep.txt", ["time"] + SWEEP_HEADER[1:], rows)
    figures = measure.figures_dc(tmp_path)
    print("dc figures", figures)
    assert figures["vth_fall_v"] == pytest.approx(FALL, abs=1e-3)
    assert figures["vth_rise_v"] == pytest.approx(RISE, abs=1e-3)
    assert figures["low_rail_releases"] == 0
    assert figures["low_rail_rst_v"] == 0.0


def test_dc_ramp_without_leaving_its_top_fails(tmp_path):
    print("checking that a ramp held at its top throughout fails")
    rows = [(float(index), 1.2, 1.2, 1.2, 0.65, 0.6, 0.55) for index in range(20)]
    write_table(tmp_path / "dc_sweep.txt", ["time"] + SWEEP_HEADER[1:], rows)
    with pytest.raises(measure.MeasureError):
        measure.figures_dc(tmp_path)


def reset_edge(rows, start, stop, shape):
    """Rows with RST_N set to shape(rail) wherever the rail lies between start and stop on the way down."""
    bottom = min(range(len(rows)), key=lambda index: rows[index][1])
    return [row[:2] + (shape(row[1]),) + row[3:] if index <= bottom and stop < row[1] <= start else row
            for index, row in enumerate(rows)]


def test_dc_reset_edge_within_the_guard_is_not_low_rail(tmp_path):
    print("checking that RST_N's own falling edge over 3 mV below the threshold is not a low-rail level")
    rows = reset_edge(sweep_rows(FALL, RISE), FALL, FALL - 0.0035, lambda rail: 0.4 * rail)
    write_table(tmp_path / "dc_sweep.txt", SWEEP_HEADER, rows)
    figures = measure.figures_dc(tmp_path)
    assert figures["low_rail_rst_v"] == 0.0
    assert figures["low_rail_releases"] == 0


def test_dc_reset_held_part_high_below_the_guard_is_low_rail(tmp_path):
    print("checking that RST_N held at 0.3 V for 10 mV below the threshold is caught")
    rows = reset_edge(sweep_rows(FALL, RISE), FALL, FALL - 0.0105, lambda rail: 0.3)
    write_table(tmp_path / "dc_sweep.txt", SWEEP_HEADER, rows)
    figures = measure.figures_dc(tmp_path)
    assert figures["low_rail_rst_v"] == pytest.approx(0.3)


def test_dc_release_just_below_the_rising_threshold_counts(tmp_path):
    print("checking that a release 3 mV below the rising threshold counts as a low-rail release")
    rows = sweep_rows(FALL, RISE)
    bottom = min(range(len(rows)), key=lambda index: rows[index][1])
    rows = [row[:2] + (row[1],) + row[3:] if index > bottom and RISE - 0.0035 < row[1] <= RISE - 0.0025
            else row for index, row in enumerate(rows)]
    write_table(tmp_path / "dc_sweep.txt", SWEEP_HEADER, rows)
    figures = measure.figures_dc(tmp_path)
    assert figures["low_rail_releases"] == 1
    assert figures["vth_rise_v"] == pytest.approx(RISE, abs=1e-3)


def test_dc_ready_margin_reads_the_ready_crossing(tmp_path):
    print("checking that ready's margin follows vref where ready switches")
    rows = [row[:4] + (0.65 - 0.1 * (row[1] < 0.8),) + row[5:] for row in sweep_rows(FALL, RISE)]
    write_table(tmp_path / "dc_sweep.txt", SWEEP_HEADER, rows)
    figures = measure.figures_dc(tmp_path)
    # ready falls at 0.7805 V, where vref is already 0.55 V
    assert figures["ready_fall_margin_mv"] == pytest.approx(550 - 390.25, abs=0.5)
    assert figures["ready_rise_margin_mv"] == pytest.approx(650 - 415.25, abs=0.5)


def test_dc_ready_headroom_known_answer(tmp_path):
    print("checking ready's headroom: vref less node a at the top, less the same where ready rises")
    # node a 50 mV higher below a 0.85 V rail, so vref less node a is 50 mV less where ready rises (0.8305 V)
    rows = [row[:6] + (0.55 + 0.05 * (row[1] < 0.85),) for row in sweep_rows(FALL, RISE)]
    write_table(tmp_path / "dc_sweep.txt", SWEEP_HEADER, rows)
    figures = measure.figures_dc(tmp_path)
    print("dc figures", figures)
    assert figures["ready_headroom_mv"] == pytest.approx(50.0, abs=0.5)


def test_dc_sweep_without_node_a_fails(tmp_path):
    print("checking that a sweep without node a fails")
    write_table(tmp_path / "dc_sweep.txt", SWEEP_HEADER[:-1], [row[:6] for row in sweep_rows(FALL, RISE)])
    with pytest.raises(measure.MeasureError):
        measure.figures_dc(tmp_path)


def test_sweep_splits_at_the_lowest_rail(tmp_path):
    print("checking the split of the sweep into its falling and rising halves")
    rows = [(index, rail, 0.0, 0.0) for index, rail in enumerate([1.2, 0.8, 0.4, 0.8, 1.2])]
    write_table(tmp_path / "dc_sweep.txt", ["v-sweep", "rail", "rst", "ready"], rows)
    down, up = measure.read_sweep(tmp_path)
    assert down["rail"] == pytest.approx([1.2, 0.8, 0.4])
    assert up["rail"] == pytest.approx([0.4, 0.8, 1.2])
    assert down["v-sweep"] == pytest.approx([0, 1, 2])


def test_dc_keeps_the_crossing_nearest_the_top_in_both_orders():
    rail = [1.2, 1.1, 1.0, 0.9, 0.8, 0.7]
    first_high = {"rail": rail, "rst": [1.2, 0.0, 1.0, 0.0, 0.0, 0.0]}
    print("checking that the crossing nearest the top wins on either half")
    assert measure.sweep_level(first_high, "rst", "fall") == pytest.approx(1.15, abs=0.01)
    rail_up = list(reversed(rail))
    later_high = {"rail": rail_up, "rst": [0.0, 0.8, 0.0, 0.0, 0.0, 1.2]}
    assert measure.sweep_level(later_high, "rst", "rise") == pytest.approx(1.15, abs=0.01)


def test_dc_sweep_that_stops_short_fails(tmp_path):
    print("checking that a sweep which does not return to its top fails")
    rows = sweep_rows(1.0205, 1.0605)[:-100]
    write_table(tmp_path / "dc_sweep.txt", ["v-sweep", "rail", "rst", "ready"], [row[:4] for row in rows])
    with pytest.raises(measure.MeasureError):
        measure.figures_dc(tmp_path)


def test_dc_sweep_that_stays_above_045_fails(tmp_path):
    print("checking that a sweep whose bottom is 0.5 V fails")
    sweep_files(tmp_path, 1.0205, 1.0605, bottom=0.5)
    with pytest.raises(measure.MeasureError):
        measure.figures_dc(tmp_path)


def test_dc_sweep_starting_at_its_bottom_fails(tmp_path):
    print("checking that a sweep that starts low fails")
    rows = sweep_rows(1.0205, 1.0605)
    count = len(rows) // 2
    write_table(tmp_path / "dc_sweep.txt", SWEEP_HEADER,
                rows[count:] + rows[1:count + 1])
    with pytest.raises(measure.MeasureError):
        measure.figures_dc(tmp_path)


def test_dc_without_a_fall_fails(tmp_path):
    print("checking that a reset which never falls in the sweep fails")
    sweep_files(tmp_path, 0.0, 1.0605)
    with pytest.raises(measure.MeasureError):
        measure.figures_dc(tmp_path)


def test_dc_missing_sweep_fails(tmp_path):
    print("checking that a missing sweep fails")
    with pytest.raises(measure.MeasureError):
        measure.figures_dc(tmp_path)


# Dips

DIP_START, DIP_PERIOD = 2e-6, 0.5e-6
FINAL_RAMP = 52e-6
# The final ramp passes 1.02 V at 52.65 us, so its window closes at 57.65 us
FINAL_CROSSING = 52.65e-6


def dips_source(count=100):
    corners = [(0.0, 1.15)]
    for index in range(count):
        start = DIP_START + index * DIP_PERIOD
        corners += [(start, 1.15), (start + 10e-9, 0.90), (start + 50e-9, 0.90), (start + 60e-9, 1.15)]
    return corners + [(FINAL_RAMP, 1.15), (FINAL_RAMP + 1e-6, 0.95)]


def dips_files(folder, edges, count=100, stop=58e-6, high=True):
    search_file(folder)
    write_bounce(folder)
    rows = monitor_rows(dips_source(count), edges, stop, high=high)
    write_table(folder / "tran.txt", ["time", "src", "rail", "rst"], rows)


def dip_time(index, offset):
    return DIP_START + index * DIP_PERIOD + offset


def test_dips_good_monitor(tmp_path):
    print("checking a monitor that ignores the dips and asserts once on the ramp")
    dips_files(tmp_path, [53e-6])
    figures = measure.figures_dips(tmp_path)
    print("dips figures", figures)
    assert figures["trips"] == 0
    assert figures["final_asserts"] == 1
    assert figures["vth_fall_v"] == pytest.approx(FALL, abs=1e-4)
    assert figures["bounce_mv"] == pytest.approx(80.0)
    assert figures["bank_peak_ma"] == pytest.approx(30.0)


def test_dips_counts_trips(tmp_path):
    print("checking a monitor that trips on the 11th and 61st dips")
    edges = [dip_time(10, 30e-9), dip_time(10, 300e-9), dip_time(60, 30e-9), dip_time(60, 300e-9), 53e-6]
    dips_files(tmp_path, edges)
    figures = measure.figures_dips(tmp_path)
    print("dips figures", figures)
    assert figures["trips"] == 2
    assert figures["final_asserts"] == 1


def test_dips_dead_monitor_has_no_final_assert(tmp_path):
    print("checking that a dead monitor gives no final assertion")
    dips_files(tmp_path, [])
    figures = measure.figures_dips(tmp_path)
    print("dips figures", figures)
    assert figures["final_asserts"] == 0
    assert figures["trips"] == 0


@pytest.mark.parametrize("assertion,trips,finals", [(51.9e-6, 1, 0), (52.3e-6, 0, 1)])
def test_dips_final_window_opens_at_the_ramp(tmp_path, assertion, trips, finals):
    print(f"checking an assertion at {assertion * 1e6} us, around the ramp's start at 52 us")
    dips_files(tmp_path, [assertion])
    figures = measure.figures_dips(tmp_path)
    assert figures["trips"] == trips
    assert figures["final_asserts"] == finals


@pytest.mark.parametrize("assertion,count", [(FINAL_CROSSING + 4.9e-6, 1), (FINAL_CROSSING + 5.1e-6, 0)])
def test_dips_final_window_closes_5us_after_the_crossing(tmp_path, assertion, count):
    print(f"checking an assertion at {assertion * 1e6:.2f} us against the 5 us window")
    dips_files(tmp_path, [assertion])
    assert measure.figures_dips(tmp_path)["final_asserts"] == count


@pytest.mark.parametrize("count", [99, 101])
def test_dips_wrong_dip_count_fails(tmp_path, count):
    print(f"checking that {count} dips fail")
    dips_files(tmp_path, [53e-6], count=count)
    with pytest.raises(measure.MeasureError):
        measure.figures_dips(tmp_path)


def test_dips_run_ending_early_fails(tmp_path):
    print("checking that a run ending 4.95 us after the crossing fails")
    dips_files(tmp_path, [53e-6], stop=FINAL_CROSSING + 4.95e-6)
    with pytest.raises(measure.MeasureError):
        measure.figures_dips(tmp_path)


def test_dips_not_released_fails(tmp_path):
    print("checking that a reset released 0.5 us before the first dip fails")
    dips_files(tmp_path, [1.5e-6, 53e-6], high=False)
    with pytest.raises(measure.MeasureError):
        measure.figures_dips(tmp_path)


def test_dips_missing_search_fails(tmp_path):
    print("checking that dips without a search fail")
    dips_files(tmp_path, [53e-6])
    (tmp_path / "search.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.figures_dips(tmp_path)


# Brown-out

def brownout_files(folder, assertion, high=True):
    """Source at 1.15 V, down to 0.95 V from 5 us to 6 us, past 1.02 V at 5.65 us."""
    search_file(folder)
    write_bounce(folder)
    source = [(0.0, 1.15), (5e-6, 1.15), (6e-6, 0.95)]
    edges = [assertion] if assertion else []
    rows = monitor_rows(source, edges, 8.5e-6, high=high)
    write_table(folder / "tran.txt", ["time", "src", "rail", "rst"], rows)


@pytest.mark.parametrize("assertion,delay", [(7.65e-6, 2.0), (5.5e-6, -0.15)])
def test_brownout_delay_known_answer(tmp_path, assertion, delay):
    print(f"checking a reset delay of {delay} us")
    brownout_files(tmp_path, assertion)
    figures = measure.figures_brownout(tmp_path)
    print("brownout figures", figures)
    assert figures["delay_us"] == pytest.approx(delay, abs=0.005)
    assert figures["vth_fall_v"] == pytest.approx(FALL, abs=1e-4)
    assert figures["bounce_mv"] == pytest.approx(80.0)
    assert figures["bank_peak_ma"] == pytest.approx(30.0)


def test_brownout_not_released_fails(tmp_path):
    print("checking that a reset low before the ramp fails")
    brownout_files(tmp_path, 7.65e-6, high=False)
    with pytest.raises(measure.MeasureError):
        measure.figures_brownout(tmp_path)


def test_brownout_without_an_assertion_fails(tmp_path):
    print("checking that a reset which never asserts fails")
    brownout_files(tmp_path, None)
    with pytest.raises(measure.MeasureError):
        measure.figures_brownout(tmp_path)


def test_brownout_missing_search_fails(tmp_path):
    print("checking that a brown-out without a search fails")
    brownout_files(tmp_path, 7.65e-6)
    (tmp_path / "search.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.figures_brownout(tmp_path)


# Power-on reset

RAMP_TIME, BANK_PERIOD = 10e-6, 160e-9


def por_vref():
    """Vref falls from 0.660 V to 0.650 V over two bank periods, then ripples by 2 mV."""
    settle = RAMP_TIME + 2 * BANK_PERIOD
    corners = [(0.0, 0.0), (2e-6, 0.0), (RAMP_TIME, 0.660), (settle, 0.650)]
    quarter = BANK_PERIOD / 4
    for index in range(1, 503):
        corners.append((settle + index * quarter, 0.650 + (0.0, 1e-3, 0.0, -1e-3)[index % 4]))
    ripple = dict(corners)

    # Add spikes just outside the settled window, the second at the end of the run
    for peak in (29.9e-6, 30.4e-6):
        for offset, height in ((-10e-9, 0.0), (0.0, 0.02), (10e-9, 0.0)):
            point = peak + offset
            ripple[point] = sampled(corners, point) + height
    return sorted(ripple.items())


def por_files(folder, release=20e-6, ramp_scalars=None, stop=30.4e-6, pulses=()):
    search_file(folder)
    write_bounce(folder)
    source = [(0.0, 0.0), (RAMP_TIME, 1.2)]
    # Peaks before the 0.4 V crossing, inside the hold window and after the 1.06 V crossing
    extra = bumps((2e-6, 0.3), (8.7e-6, 0.03), (9.5e-6, 0.3))
    vref = por_vref()
    state = states([release, *pulses], high=False)
    rows = []
    for time in corner_times(stop, source, state, extra, vref):
        rail = sampled(source, time)
        share = sampled(state, time)
        rst = share * rail + (1 - share) * 0.05 + sampled(extra, time)
        rows.append((time, rail, rail, rst, sampled(vref, time)))
    write_table(folder / "tran.txt", ["time", "src", "rail", "rst", "vref"], rows)
    if ramp_scalars is None:
        ramp_scalars = f"ramp_time_s {RAMP_TIME}\nbank_period_s {BANK_PERIOD}\n"
    (folder / "ramp.txt").write_text(ramp_scalars)


def test_por_known_answer(tmp_path):
    print("checking hold, release, reference error and ripple")
    por_files(tmp_path)
    figures = measure.figures_por(tmp_path)
    print("por figures", figures)
    assert figures["rst_peak_v"] == pytest.approx(0.08, abs=1e-4)
    # Released at 20 us, 1.06 V crossed at 8.833 us
    assert figures["release_us"] == pytest.approx(20 - 8.8333, abs=0.005)
    assert figures["vth_rise_v"] == pytest.approx(RISE, abs=1e-4)
    assert figures["vref_err_mv"] == pytest.approx(5.0, abs=0.01)
    assert figures["vref_v"] == pytest.approx(0.650, abs=1e-5)
    assert figures["vref_pp_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["bounce_mv"] == pytest.approx(80.0)
    assert figures["bank_peak_ma"] == pytest.approx(30.0)


def test_por_reference_error_in_both_directions(tmp_path):
    print("checking that a reference rising into its settled value gives the same error")
    por_files(tmp_path)
    path = tmp_path / "tran.txt"
    table = measure.read_table(path)
    names = list(table)
    mirrored = [2 * 0.650 - value if time >= RAMP_TIME else value
                for time, value in zip(table["time"], table["vref"])]
    table["vref"] = mirrored
    write_table(path, names, list(zip(*(table[name] for name in names))))
    figures = measure.figures_por(tmp_path)
    assert figures["vref_err_mv"] == pytest.approx(5.0, abs=0.01)
    assert figures["vref_v"] == pytest.approx(0.650, abs=1e-5)


def test_por_takes_the_first_release(tmp_path):
    print("checking that a reset pulse after the release is ignored")
    por_files(tmp_path, pulses=(25e-6, 25.5e-6))
    assert measure.figures_por(tmp_path)["release_us"] == pytest.approx(20 - 8.8333, abs=0.005)


def test_por_early_release_is_negative(tmp_path):
    print("checking a release 1 us before the rising threshold")
    por_files(tmp_path, release=7.8333e-6)
    figures = measure.figures_por(tmp_path)
    assert figures["release_us"] == pytest.approx(-1.0, abs=0.005)
    assert figures["rst_peak_v"] > 0.5


@pytest.mark.parametrize("scalars", [None, "ramp_time_s 1e-05\n", "ramp_time_s 1e-05\nbank_period_s 160n\n"])
def test_por_missing_or_garbled_ramp_scalars_fail(tmp_path, scalars):
    print(f"checking that ramp scalars of {scalars!r} fail")
    por_files(tmp_path)
    if scalars is None:
        (tmp_path / "ramp.txt").unlink()
    else:
        (tmp_path / "ramp.txt").write_text(scalars)
    with pytest.raises(measure.MeasureError):
        measure.figures_por(tmp_path)


def test_por_run_ending_before_the_settled_window_fails(tmp_path):
    print("checking that a run ending at 30.2 us fails")
    por_files(tmp_path, stop=30.2e-6)
    with pytest.raises(measure.MeasureError):
        measure.figures_por(tmp_path)


def test_por_without_vref_fails(tmp_path):
    print("checking that a run without vref fails")
    por_files(tmp_path)
    table = measure.read_table(tmp_path / "tran.txt")
    names = ["time", "src", "rail", "rst"]
    write_table(tmp_path / "tran.txt", names, list(zip(*(table[name] for name in names))))
    with pytest.raises(measure.MeasureError):
        measure.figures_por(tmp_path)


# Ripple

RAMP_START, RAMP_SLOPE = 1e-6, 3e3


def ripple_file(path, trip, step, ripple=0.0, spikes=()):
    """Ramp from 1.10 V at 3 mV/us, stopped 1 us after RST_N falls at the trip level."""
    ramp = [(0.0, 1.10), (RAMP_START, 1.10), (51e-6, 0.95)]
    assertion = RAMP_START + (1.10 - trip) / RAMP_SLOPE
    stop = assertion + 1e-6
    quarter = 0.25e-6
    triangle = [(0.0, 0.0)] + [(quarter * (2 * index + 1), ripple * (-1) ** index)
                               for index in range(int(stop / (2 * quarter)) + 1)]
    extra = bumps(*spikes)
    state = states([assertion])
    rows = []
    for time in corner_times(stop, ramp, state, triangle, extra, step=step):
        level = sampled(ramp, time)
        rail = level + sampled(triangle, time) + sampled(extra, time)
        rows.append((time, level, rail, sampled(state, time) * rail))
    write_table(path, ["time", "ramp", "rail", "rst"], rows)
    return assertion


def ripple_files(folder, clean, rippled, quiet, ripple=0.05):
    write_bounce(folder)
    earlier = RAMP_START + (1.10 - max(clean, rippled)) / RAMP_SLOPE
    ripple_file(folder / "clean.txt", clean, 0.2e-6)
    # Put 200 mV spikes in the rippled rail before the ramp and after the earlier trip
    ripple_file(folder / "rippled.txt", rippled, 0.125e-6, ripple=ripple,
                spikes=((0.3e-6, 0.2), (earlier + 0.3e-6, 0.2)))
    ripple_file(folder / "quiet.txt", quiet, 0.25e-6)


@pytest.mark.parametrize("clean,rippled,quiet", [(1.020, 1.030, 1.026), (1.030, 1.020, 1.024)])
def test_ripple_known_answer_in_both_orders(tmp_path, clean, rippled, quiet):
    print(f"checking trips of {clean} V clean, {rippled} V rippled and {quiet} V quiet")
    ripple_files(tmp_path, clean, rippled, quiet)
    figures = measure.figures_ripple(tmp_path)
    print("ripple figures", figures)
    assert figures["shift_mv"] == pytest.approx(10.0, abs=0.05)
    assert figures["bank_shift_mv"] == pytest.approx(6.0, abs=0.05)
    assert figures["ripple_pp_mv"] == pytest.approx(100.0, abs=0.5)
    assert figures["trip_clean_v"] == pytest.approx(clean, abs=5e-5)
    assert figures["trip_ripple_v"] == pytest.approx(rippled, abs=5e-5)
    assert figures["trip_quiet_v"] == pytest.approx(quiet, abs=5e-5)
    assert figures["bounce_mv"] == pytest.approx(80.0)
    assert figures["bank_peak_ma"] == pytest.approx(30.0)


def test_ripple_absent_from_the_rippled_run(tmp_path):
    print("checking that a rippled run without ripple reads far below 90 mV")
    write_bounce(tmp_path)
    ripple_file(tmp_path / "clean.txt", 1.02, 0.2e-6)
    ripple_file(tmp_path / "rippled.txt", 1.02, 0.13e-6)
    ripple_file(tmp_path / "quiet.txt", 1.02, 0.25e-6)
    figures = measure.figures_ripple(tmp_path)
    print("ripple figures", figures)
    assert figures["ripple_pp_mv"] < 1.0
    assert figures["shift_mv"] == pytest.approx(0.0, abs=0.05)


def test_ripple_missing_quiet_run_fails(tmp_path):
    print("checking that a missing run with the bank stopped fails")
    ripple_files(tmp_path, 1.02, 1.03, 1.026)
    (tmp_path / "quiet.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.figures_ripple(tmp_path)


def test_ripple_without_an_assertion_fails(tmp_path):
    print("checking that a run whose reset never falls fails")
    ripple_files(tmp_path, 1.02, 1.03, 1.026)
    table = measure.read_table(tmp_path / "quiet.txt")
    table["rst"] = list(table["rail"])
    names = ["time", "ramp", "rail", "rst"]
    write_table(tmp_path / "quiet.txt", names, list(zip(*(table[name] for name in names))))
    with pytest.raises(measure.MeasureError):
        measure.figures_ripple(tmp_path)


def test_ripple_not_released_fails(tmp_path):
    print("checking that a clean run with reset low before the ramp fails")
    ripple_files(tmp_path, 1.02, 1.03, 1.026)
    table = measure.read_table(tmp_path / "clean.txt")
    table["rst"] = [0.0 if time < RAMP_START + 0.2e-6 else value for time, value in zip(table["time"], table["rst"])]
    names = ["time", "ramp", "rail", "rst"]
    write_table(tmp_path / "clean.txt", names, list(zip(*(table[name] for name in names))))
    with pytest.raises(measure.MeasureError):
        measure.figures_ripple(tmp_path)


# Idd

def test_idd_scales_to_microamps(tmp_path):
    print("checking the supply current in microamps")
    write_bounce(tmp_path)
    (tmp_path / "idd.txt").write_text("idd_a 1.25e-06\nrst_low_v 1.19\nrail_low_v 1.18\n")
    figures = measure.figures_idd(tmp_path)
    assert figures["idd_ua"] == pytest.approx(1.25)
    assert figures["bounce_mv"] == pytest.approx(80.0)


def test_idd_not_released_fails(tmp_path):
    print("checking that a current averaged with reset low fails")
    write_bounce(tmp_path)
    (tmp_path / "idd.txt").write_text("idd_a 1.25e-06\nrst_low_v 0.01\nrail_low_v 1.18\n")
    with pytest.raises(measure.MeasureError):
        measure.figures_idd(tmp_path)


# Function

def function_source(toff=1e-6):
    """Up in 10 us, down to 0.90 V at 30 us, back at 37 us, off at 58 us for toff, up again in 10 us."""
    back = 58.1e-6 + toff
    return [(0.0, 0.0), (10e-6, 1.2), (30e-6, 1.2), (31e-6, 0.90), (37e-6, 0.90), (38e-6, 1.2),
            (58e-6, 1.2), (58.1e-6, 0.0), (back, 0.0), (back + 10e-6, 1.2), (back + 30e-6, 1.2)]


# The source crosses 1.06 V at 8.833 us, 1.02 V at 30.6 us and 1.06 V at 37.533 us, then 0.4 V at
# 58.067 us and, after 1 us off, 1.06 V at 67.933 us
POWER_UP, DROP, RECOVERY, BACK_UP = 8.8333e-6, 30.6e-6, 37.5333e-6, 67.9333e-6
GOOD_EDGES = (15e-6, 33e-6, 45e-6, 58.05e-6, 75e-6)


def function_files(folder, edges=GOOD_EDGES, peaks=((65e-6, 0.04),), search_edges=None):
    search_file(folder, edges=search_edges)
    write_bounce(folder)
    source = function_source()
    # Sample every 100 ns as well, because the hold windows read samples only
    rows = monitor_rows(source, sorted(edges), source[-1][0], high=False, floor=0.02, extra=bumps(*peaks),
                        step=0.1e-6)
    write_table(folder / "tran.txt", ["time", "src", "rail", "rst"], rows)


def replaced(index, value):
    edges = list(GOOD_EDGES)
    edges[index] = value
    return edges


def test_function_passes_a_good_sequence(tmp_path):
    print("checking a good power-up, brown-out, recovery and interruption")
    function_files(tmp_path)
    figures = measure.figures_function(tmp_path)
    print("function figures", figures)
    assert figures["ok"] == 1.0
    assert figures["hold_peak_v"] == pytest.approx(0.02, abs=1e-4)
    assert figures["rst_peak_v"] == pytest.approx(0.06, abs=1e-4)
    assert figures["release_us"] == pytest.approx(15 - 8.8333, abs=0.005)
    assert figures["assert_us"] == pytest.approx(33 - 30.6, abs=0.005)
    assert figures["rerelease_us"] == pytest.approx(45 - 37.5333, abs=0.005)
    assert figures["interrupt_release_us"] == pytest.approx(75 - 67.9333, abs=0.005)
    assert figures["bounce_mv"] == pytest.approx(80.0)
    assert figures["bank_peak_ma"] == pytest.approx(30.0)


@pytest.mark.parametrize("index,edge,name,value,ok", [
    (0, POWER_UP + 19.9e-6, "release_us", 19.9, 1.0),
    (0, POWER_UP + 20.1e-6, "release_us", 20.1, 0.0),
    (1, DROP + 4.9e-6, "assert_us", 4.9, 1.0),
    (1, DROP + 5.1e-6, "assert_us", 5.1, 0.0),
    (2, RECOVERY + 19.9e-6, "rerelease_us", 19.9, 1.0),
    (2, RECOVERY + 20.1e-6, "rerelease_us", 20.1, 0.0),
    (4, BACK_UP + 19.9e-6, "interrupt_release_us", 19.9, 1.0),
    (4, BACK_UP + 20.1e-6, "interrupt_release_us", 20.1, 0.0),
])
def test_function_limits(tmp_path, index, edge, name, value, ok):
    print(f"checking {name} of {value} us against its limit")
    function_files(tmp_path, edges=replaced(index, edge))
    figures = measure.figures_function(tmp_path)
    assert figures[name] == pytest.approx(value, abs=0.005)
    assert figures["ok"] == ok


def test_function_fails_an_assertion_before_the_crossing(tmp_path):
    print("checking that an assertion 0.4 us before the falling crossing fails")
    function_files(tmp_path, edges=replaced(1, DROP - 0.4e-6))
    figures = measure.figures_function(tmp_path)
    assert figures["assert_us"] == pytest.approx(-0.4, abs=0.005)
    assert figures["ok"] == 0.0


def test_function_fails_an_early_release(tmp_path):
    print("checking that a release at 6 us, below the rising threshold, fails")
    function_files(tmp_path, edges=replaced(0, 6e-6))
    figures = measure.figures_function(tmp_path)
    # The last sample below 1.06 V is at 8.8 us
    assert figures["hold_peak_v"] == pytest.approx(1.056, abs=1e-4)
    assert figures["ok"] == 0.0


def test_function_catches_a_rise_at_low_rail_after_the_interruption(tmp_path):
    print("checking that RST_N at 0.3 V after the interruption fails")
    function_files(tmp_path, peaks=((65e-6, 0.28),))
    figures = measure.figures_function(tmp_path)
    assert figures["rst_peak_v"] == pytest.approx(0.3, abs=1e-4)
    assert figures["hold_peak_v"] == pytest.approx(0.02, abs=1e-4)
    assert figures["ok"] == 0.0


def test_function_catches_a_rise_at_low_rail_at_power_up(tmp_path):
    print("checking that RST_N at 0.3 V during power-up fails")
    function_files(tmp_path, peaks=((6e-6, 0.28),))
    figures = measure.figures_function(tmp_path)
    assert figures["hold_peak_v"] == pytest.approx(0.3, abs=1e-4)
    assert figures["rst_peak_v"] == pytest.approx(0.02, abs=1e-4)
    assert figures["ok"] == 0.0


def test_function_fails_a_reset_that_does_not_hold_through_the_interruption(tmp_path):
    print("checking that RST_N following the rail after the interruption fails")
    function_files(tmp_path, edges=GOOD_EDGES[:3])
    figures = measure.figures_function(tmp_path)
    assert figures["rst_peak_v"] == pytest.approx(1.056, abs=1e-4)
    assert figures["ok"] == 0.0


def test_function_fails_a_missing_release_after_the_interruption(tmp_path):
    print("checking that RST_N held low to the end fails")
    function_files(tmp_path, edges=GOOD_EDGES[:4])
    assert measure.figures_function(tmp_path)["ok"] == 0.0


def test_function_fails_an_extra_edge(tmp_path):
    print("checking that a reset glitch at 20 us fails and is counted")
    function_files(tmp_path, edges=GOOD_EDGES + (20e-6, 21e-6))
    figures = measure.figures_function(tmp_path)
    print("function figures", figures)
    assert figures["ok"] == 0.0
    # RST_N's 20 mV floor lies above half the collapsing rail, which adds a rise near 58.1 us
    assert figures["reset_rises"] == 5
    assert figures["reset_falls"] == 3


@pytest.mark.parametrize("search", ["stuck high", "no rise"])
def test_function_without_a_threshold_is_not_ok(tmp_path, search):
    print(f"checking that a comparator with {search} in the search is not ok")
    edges = [] if search == "stuck high" else [41e-6]
    function_files(tmp_path, search_edges=edges)
    figures = measure.figures_function(tmp_path)
    assert figures["ok"] == 0.0
    assert figures["bounce_mv"] == pytest.approx(80.0)


def test_function_with_a_missing_search_fails(tmp_path):
    print("checking that a function run without a search fails")
    function_files(tmp_path)
    (tmp_path / "search.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.figures_function(tmp_path)


@pytest.mark.parametrize("text", [None, "time src rail rst\n0 0 0 0\n1e-6 0.1 0.1 x\n"])
def test_function_with_a_missing_or_garbled_run_fails(tmp_path, text):
    print(f"checking that a function run of {text!r} fails")
    function_files(tmp_path)
    if text is None:
        (tmp_path / "tran.txt").unlink()
    else:
        (tmp_path / "tran.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.figures_function(tmp_path)


# Loop

def single_pole(path, dc_gain, pole, second_pole=None, offset_mv=-0.8):
    path.with_name("op.txt").write_text(f"b_minus_a_mv {offset_mv}\nvref_op_v 0.6516\n")
    rows = []
    for index in range(0, 121):
        frequency = 10 ** (1 + index * 0.05)
        gain = dc_gain / complex(1, frequency / pole)
        if second_pole:
            gain /= complex(1, frequency / second_pole)
        phase = -math.degrees(math.atan(frequency / pole))
        if second_pole:
            phase -= math.degrees(math.atan(frequency / second_pole))
        rows.append((frequency, 20 * math.log10(abs(gain)), phase))
    write_table(path, ["frequency", "gain_db", "phase_deg"], rows)


def test_loop_single_pole_has_ninety_degrees(tmp_path):
    print("checking a single-pole loop")
    single_pole(tmp_path / "loop.txt", 1000.0, 100.0)
    figures = measure.figures_loop(tmp_path)
    print("loop figures", figures)
    assert figures["pm_deg"] == pytest.approx(90.0, abs=0.5)
    assert figures["ugf_khz"] == pytest.approx(100.0, rel=0.02)
    assert figures["settle_us"] == pytest.approx(1.59, rel=0.02)
    # The first point lies at 10 Hz, a tenth of the pole
    assert figures["dc_gain_db"] == pytest.approx(60.0 - 10 * math.log10(1.01), abs=1e-3)


def test_loop_second_pole_near_unity(tmp_path):
    print("checking a second pole near the unity-gain frequency")
    # Unity near 73.2 kHz, where the second pole takes 42.9 degrees
    single_pole(tmp_path / "loop.txt", 1000.0, 100.0, second_pole=78.6e3)
    assert measure.figures_loop(tmp_path)["pm_deg"] == pytest.approx(47.1, abs=1.0)


def test_loop_without_unity_gain_fails(tmp_path):
    print("checking that a loop gain that stays above 0 dB fails")
    single_pole(tmp_path / "loop.txt", 1e9, 100.0)
    with pytest.raises(measure.MeasureError):
        measure.figures_loop(tmp_path)


def test_loop_about_an_overdriven_point_fails(tmp_path):
    print("checking that a loop read about an operating point that does not regulate fails")
    single_pole(tmp_path / "loop.txt", 1000.0, 100.0, offset_mv=-11.6)
    with pytest.raises(measure.MeasureError):
        measure.figures_loop(tmp_path)
    single_pole(tmp_path / "loop.txt", 1000.0, 100.0, offset_mv=6.0)
    with pytest.raises(measure.MeasureError):
        measure.figures_loop(tmp_path)
    single_pole(tmp_path / "loop.txt", 1000.0, 100.0, offset_mv=4.0)
    assert measure.figures_loop(tmp_path)["b_minus_a_mv"] == pytest.approx(4.0)


def test_loop_without_its_operating_point_fails(tmp_path):
    print("checking that a loop without its operating point fails")
    single_pole(tmp_path / "loop.txt", 1000.0, 100.0)
    (tmp_path / "op.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.figures_loop(tmp_path)


# Command line

def test_unknown_bench_is_refused():
    print("checking that an unknown bench is refused")
    assert measure.main(["nobench"]) == 2


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    print("checking the printed figures and the exit codes")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["idd"]) == 1
    write_bounce(tmp_path)
    (tmp_path / "idd.txt").write_text("idd_a 1.25e-06\nrst_low_v 1.19\nrail_low_v 1.18\n")
    assert measure.main(["idd"]) == 0
    assert "idd_ua = 1.25\n" in capsys.readouterr().out


# Threshold bench

def threshold_file(folder, fall=FALL, top=1.2, start_low=False, falls=True):
    """Power-up to the top, hold, then a ramp down to 0.96 V at 1 mV/us, with good following the rail."""
    slope = 1e3
    rail = [(0.0, 0.0), (10e-6, top), (40e-6, top), (40e-6 + (top - 0.96) / slope, 0.96)]
    edge = 40e-6 + (top - fall) / slope
    state = states([edge] if falls else [], high=not start_low)
    stop = rail[-1][0]
    rows = []
    for time in corner_times(stop, rail, state):
        level = sampled(rail, time)
        rows.append((time, level, sampled(state, time) * level))
    write_table(folder / "threshold.txt", ["time", "rail", "good"], rows)


def test_threshold_known_answer(tmp_path):
    print("checking the falling threshold read at the comparator's output")
    threshold_file(tmp_path)
    assert measure.figures_threshold(tmp_path)["vth_fall_v"] == pytest.approx(FALL, abs=1e-4)


def test_threshold_skips_the_power_up(tmp_path):
    print("checking that the comparator's rise during the power-up is not read as a threshold")
    threshold_file(tmp_path, fall=1.05)
    assert measure.figures_threshold(tmp_path)["vth_fall_v"] == pytest.approx(1.05, abs=1e-4)


def test_threshold_without_a_fall_fails(tmp_path):
    print("checking that a comparator that never falls gives no threshold")
    threshold_file(tmp_path, falls=False)
    with pytest.raises(measure.NoCrossing):
        measure.figures_threshold(tmp_path)


def test_threshold_starting_low_fails(tmp_path):
    print("checking that a comparator low when the ramp starts fails")
    threshold_file(tmp_path, start_low=True, falls=False)
    with pytest.raises(measure.MeasureError):
        measure.figures_threshold(tmp_path)


def test_threshold_missing_file_fails(tmp_path):
    print("checking that a missing threshold file fails")
    with pytest.raises(measure.MeasureError):
        measure.figures_threshold(tmp_path)
