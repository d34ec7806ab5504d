"""Known-answer tests of the bench measurements."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_bounce(folder, high=1.25, low=1.17, peak=0.03):
    (folder / "bounce.txt").write_text(f"vmon_high {high}\nvmon_low {low}\nbank_peak_a {peak}\n")


def sweep_rows(level_fall, level_rise, top=1.25, bottom=0.5, step=0.001):
    """Up, down and up sweeps of a monitor whose reset switches at the given rails."""
    count = int(round((top - bottom) / step))
    rows = []
    for leg in range(3):
        for index in range(count + (1 if leg == 2 else 0)):
            share = index / count
            rising = leg != 1
            rail = bottom + (top - bottom) * (share if rising else 1 - share)
            level = level_rise if rising else level_fall
            ready_level = 0.83 if rising else 0.78
            rows.append((leg + share, rail, rail if rail > level else 0.0,
                         rail if rail > ready_level else 0.0))
    return rows


def sweep_files(folder, level_fall, level_rise):
    write_table(folder / "dc_sweep.txt", ["v-sweep", "rail", "rst", "ready"], sweep_rows(level_fall, level_rise))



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


def test_value_outside_the_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.value_at([0.0, 1.0], [0.0, 1.0], 2.0)


# Readers

def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text("time rail rst\n0 1.2 1.2\n1e-9 1.2 oops\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text("time rail rst\n0 1.2 1.2\n1e-9 1.2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_garbled_scalars_fail(tmp_path):
    path = tmp_path / "bounce.txt"
    path.write_text("vmon_high 1.2 extra\n")
    with pytest.raises(measure.MeasureError):
        measure.read_scalars(path)


# Benches

def test_dc_thresholds_and_hysteresis(tmp_path):
    sweep_files(tmp_path, 1.020, 1.060)
    figures = measure.figures_dc(tmp_path)
    print("dc figures", figures)
    assert figures["vth_fall_v"] == pytest.approx(1.020, abs=1.5e-3)
    assert figures["vth_rise_v"] == pytest.approx(1.060, abs=1.5e-3)
    assert figures["hyst_mv"] == pytest.approx(40.0, abs=3.0)
    assert figures["ready_fall_v"] == pytest.approx(0.78, abs=1.5e-3)


def test_dc_keeps_the_crossing_nearest_the_top_in_both_orders():
    rail = [1.2, 1.1, 1.0, 0.9, 0.8, 0.7]
    first_high = {"rail": rail, "rst": [1.2, 0.0, 1.0, 0.0, 0.0, 0.0]}
    print("checking that the first fall of a down sweep wins")
    assert measure.sweep_level(first_high, "rst", "fall") == pytest.approx(1.15, abs=0.01)
    rail_up = list(reversed(rail))
    later_high = {"rail": rail_up, "rst": [0.0, 0.8, 0.0, 0.0, 0.0, 1.2]}
    assert measure.sweep_level(later_high, "rst", "rise") == pytest.approx(1.15, abs=0.01)


def test_dc_sweep_that_stops_short_fails(tmp_path):
    rows = [row for row in sweep_rows(1.02, 1.06) if row[0] < 2.5]
    write_table(tmp_path / "dc_sweep.txt", ["v-sweep", "rail", "rst", "ready"], rows)
    with pytest.raises(measure.MeasureError):
        measure.figures_dc(tmp_path)


def test_dc_without_a_fall_fails(tmp_path):
    sweep_files(tmp_path, 0.0, 1.06)
    with pytest.raises(measure.MeasureError):
        measure.figures_dc(tmp_path)


def brownout_table(folder, assert_time):
    rows = []
    for index in range(0, 16001):
        time = index * 1e-9
        source = 1.15 if time < 5e-6 else max(0.95, 1.15 - (time - 5e-6) * 0.2e6)
        rst = source if time < assert_time else 0.0
        rows.append((time, source, source, rst))
    write_table(folder / "tran.txt", ["time", "src", "rail", "rst"], rows)


def test_brownout_delay_known_answer(tmp_path):
    sweep_files(tmp_path, 1.020, 1.060)
    write_bounce(tmp_path)
    # The ramp passes 1.02 V at 5.65 us; reset falls at 7.65 us
    brownout_table(tmp_path, 7.65e-6)
    figures = measure.figures_brownout(tmp_path)
    print("brownout figures", figures)
    assert figures["delay_us"] == pytest.approx(2.0, abs=0.01)
    assert figures["bounce_mv"] == pytest.approx(80.0)
    assert figures["bank_peak_ma"] == pytest.approx(30.0)


def test_brownout_not_released_fails(tmp_path):
    sweep_files(tmp_path, 1.020, 1.060)
    write_bounce(tmp_path)
    brownout_table(tmp_path, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.figures_brownout(tmp_path)


def function_table(folder, release, assertion, rerelease, glitch=None):
    """Rail up in 10 us, down to 0.90 V at 35 us, back at 46 us; reset edges as given."""
    rows = []
    for index in range(0, 7501):
        time = index * 1e-8
        if time < 10e-6:
            source = 1.2 * time / 10e-6
        elif time < 35e-6:
            source = 1.2
        elif time < 36e-6:
            source = 1.2 - 0.3 * (time - 35e-6) / 1e-6
        elif time < 46e-6:
            source = 0.9
        elif time < 47e-6:
            source = 0.9 + 0.3 * (time - 46e-6) / 1e-6
        else:
            source = 1.2
        high = release <= time < assertion or time >= rerelease
        if glitch and glitch[0] <= time < glitch[1]:
            high = not high
        rows.append((time, source, source, source if high else 0.0))
    write_table(folder / "tran.txt", ["time", "src", "rail", "rst"], rows)


def test_function_passes_a_good_sequence(tmp_path):
    sweep_files(tmp_path, 1.020, 1.060)
    write_bounce(tmp_path)
    # Rising threshold crossed at 8.83 us, falling at 35.6 us, recovery at 46.53 us
    function_table(tmp_path, 15e-6, 38e-6, 55e-6)
    figures = measure.figures_function(tmp_path)
    print("function figures", figures)
    assert figures["ok"] == 1.0
    assert figures["release_us"] == pytest.approx(15 - 8.8333, abs=0.02)
    assert figures["assert_us"] == pytest.approx(38 - 35.6, abs=0.02)
    assert figures["rerelease_us"] == pytest.approx(55 - 46.5333, abs=0.02)


def test_function_fails_a_slow_assertion(tmp_path):
    sweep_files(tmp_path, 1.020, 1.060)
    write_bounce(tmp_path)
    function_table(tmp_path, 15e-6, 41.0e-6, 55e-6)
    figures = measure.figures_function(tmp_path)
    assert figures["assert_us"] == pytest.approx(5.4, abs=0.02)
    assert figures["ok"] == 0.0


def test_function_fails_an_early_release(tmp_path):
    sweep_files(tmp_path, 1.020, 1.060)
    write_bounce(tmp_path)
    function_table(tmp_path, 6e-6, 38e-6, 55e-6)
    assert measure.figures_function(tmp_path)["ok"] == 0.0


def test_function_without_a_threshold_is_not_ok(tmp_path):
    sweep_files(tmp_path, 0.0, 1.06)
    write_bounce(tmp_path)
    function_table(tmp_path, 15e-6, 38e-6, 55e-6)
    assert measure.figures_function(tmp_path)["ok"] == 0.0


def test_function_with_a_missing_sweep_fails(tmp_path):
    write_bounce(tmp_path)
    function_table(tmp_path, 15e-6, 38e-6, 55e-6)
    with pytest.raises(measure.MeasureError):
        measure.figures_function(tmp_path)


def test_function_fails_an_extra_edge(tmp_path):
    sweep_files(tmp_path, 1.020, 1.060)
    write_bounce(tmp_path)
    function_table(tmp_path, 15e-6, 38e-6, 55e-6, glitch=(20e-6, 21e-6))
    assert measure.figures_function(tmp_path)["ok"] == 0.0


def ramp_table(path, trip_level):
    rows = []
    for index in range(0, 5601):
        time = index * 1e-8
        ramp = 1.10 if time < 3e-6 else max(0.95, 1.10 - (time - 3e-6) * 3e3)
        rows.append((time, ramp, ramp, ramp if ramp > trip_level else 0.0))
    write_table(path, ["time", "ramp", "rail", "rst"], rows)


@pytest.mark.parametrize("clean,rippled", [(1.020, 1.030), (1.030, 1.020)])
def test_ripple_shift_in_both_orders(tmp_path, clean, rippled):
    write_bounce(tmp_path)
    ramp_table(tmp_path / "clean.txt", clean)
    ramp_table(tmp_path / "rippled.txt", rippled)
    figures = measure.figures_ripple(tmp_path)
    print("ripple figures", figures)
    assert figures["shift_mv"] == pytest.approx(10.0, abs=0.2)


def test_idd_scales_to_microamps(tmp_path):
    write_bounce(tmp_path)
    (tmp_path / "idd.txt").write_text("idd_a 1.25e-06\nrst_low_v 1.19\nrail_low_v 1.18\n")
    assert measure.figures_idd(tmp_path)["idd_ua"] == pytest.approx(1.25)


def test_idd_not_released_fails(tmp_path):
    write_bounce(tmp_path)
    (tmp_path / "idd.txt").write_text("idd_a 1.25e-06\nrst_low_v 0.01\nrail_low_v 1.18\n")
    with pytest.raises(measure.MeasureError):
        measure.figures_idd(tmp_path)


def test_por_hold_and_release(tmp_path):
    sweep_files(tmp_path, 1.020, 1.060)
    write_bounce(tmp_path)
    rows = []
    for index in range(0, 3501):
        time = index * 1e-8
        source = min(1.2, 1.2 * time / 10e-6)
        rst = 0.05 if time < 20e-6 else source
        rows.append((time, source, source, rst))
    write_table(tmp_path / "tran.txt", ["time", "src", "rail", "rst"], rows)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 35.0\n")
    figures = measure.figures_por(tmp_path)
    print("por figures", figures)
    assert figures["rst_peak_v"] == pytest.approx(0.05)
    assert figures["release_us"] == pytest.approx(20 - 8.8333, abs=0.02)
    assert figures["cpu_per_us_s"] == pytest.approx(1.0)


def test_por_without_cpu_report_fails(tmp_path):
    sweep_files(tmp_path, 1.020, 1.060)
    write_bounce(tmp_path)
    rows = [(index * 1e-8, min(1.2, 1.2 * index * 1e-8 / 10e-6), 1.2, 1.2 if index > 2000 else 0.0)
            for index in range(0, 3001)]
    write_table(tmp_path / "tran.txt", ["time", "src", "rail", "rst"], rows)
    with pytest.raises(measure.MeasureError):
        measure.figures_por(tmp_path)


def interrupt_table(folder, bump):
    """Released at 1.2 V, down at 5 us, off 1 us, back up in 10 us; RST_N as given."""
    rows = []
    for index in range(0, 4001):
        time = index * 1e-8
        if time < 5e-6:
            source = 1.2
        elif time < 5.1e-6:
            source = 1.2 * (5.1e-6 - time) / 0.1e-6
        elif time < 6.1e-6:
            source = 0.0
        else:
            source = min(1.2, 1.2 * (time - 6.1e-6) / 10e-6)
        if time < 5.3e-6 or time > 30e-6:
            rst = source
        elif bump and 10e-6 < time < 11e-6:
            rst = 0.3
        else:
            rst = 0.02
        rows.append((time, source, source, rst))
    write_table(folder / "tran.txt", ["time", "src", "rail", "rst"], rows)


def test_interrupt_hold_and_release(tmp_path):
    sweep_files(tmp_path, 1.020, 1.060)
    write_bounce(tmp_path)
    interrupt_table(tmp_path, bump=False)
    figures = measure.figures_interrupt(tmp_path)
    print("interrupt figures", figures)
    assert figures["rst_peak_v"] == pytest.approx(0.02)
    # Back past 1.06 V at 6.1 + 8.833 us, released at 30 us
    assert figures["release_us"] == pytest.approx(30 - 14.933, abs=0.02)


def test_interrupt_catches_a_release_at_low_rail(tmp_path):
    sweep_files(tmp_path, 1.020, 1.060)
    write_bounce(tmp_path)
    interrupt_table(tmp_path, bump=True)
    assert measure.figures_interrupt(tmp_path)["rst_peak_v"] == pytest.approx(0.3)


def test_startup_error_known_answer(tmp_path):
    write_bounce(tmp_path)
    rows = []
    for index in range(0, 3001):
        time = index * 1e-8
        vref = 0.650 - 0.004 * math.exp(-(time - 10e-6) / 2e-6) if time >= 9.999e-6 else 0.5
        rows.append((time, min(1.2, time / 10e-6 * 1.2), vref))
    write_table(tmp_path / "tran.txt", ["time", "src", "vref"], rows)
    (tmp_path / "ramp.txt").write_text("ramp_time_s 1e-05\n")
    figures = measure.figures_startup(tmp_path)
    print("startup figures", figures)
    assert figures["vref_err_mv"] == pytest.approx(4.0, abs=0.01)


def single_pole(path, dc_gain, pole, second_pole=None):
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
    single_pole(tmp_path / "loop.txt", 1000.0, 100.0)
    figures = measure.figures_loop(tmp_path)
    print("loop figures", figures)
    assert figures["pm_deg"] == pytest.approx(90.0, abs=0.5)
    assert figures["ugf_khz"] == pytest.approx(100.0, rel=0.02)


def test_loop_second_pole_near_unity(tmp_path):
    # Unity near 73.2 kHz, where the second pole takes 42.9 degrees
    single_pole(tmp_path / "loop.txt", 1000.0, 100.0, second_pole=78.6e3)
    assert measure.figures_loop(tmp_path)["pm_deg"] == pytest.approx(47.1, abs=1.0)


def test_unknown_bench_is_refused():
    assert measure.main(["nobench"]) == 2
