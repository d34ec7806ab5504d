#!/usr/bin/env python3
"""Bench measurements."""
import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    """A waveform or scalar that the figures need is missing or unusable."""


class NoCrossing(MeasureError):
    """A signal that the figures time never crosses its level."""


# Readers

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path.name} holds fewer than two rows")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path.name} line {number} has {len(fields)} fields, not {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError as error:
                raise MeasureError(f"{path.name} line {number}: {field!r} is no number") from error
            if not math.isfinite(value):
                raise MeasureError(f"{path.name} line {number}: {field!r} is not finite")
            columns[name].append(value)
    return columns


def read_scalars(path):
    """Name and value pairs that a deck echoed into a file, one pair a line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    scalars = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path.name} line {number} is not 'name value': {line!r}")
        try:
            scalars[fields[0]] = float(fields[1])
        except ValueError as error:
            raise MeasureError(f"{path.name} line {number}: {fields[1]!r} is no number") from error
    return scalars


def required_scalars(path, names):
    """Scalars of a file, which must hold every one of names."""
    scalars = read_scalars(path)
    for name in names:
        if name not in scalars:
            raise MeasureError(f"{Path(path).name} lacks {name}")
    return scalars


def column(table, name):
    if name not in table:
        raise MeasureError(f"vector {name} was not written")
    return table[name]


# Waveform primitives

def crossings(x, y, level, direction):
    """Interpolated x where y crosses level, rising ('rise') or falling ('fall')."""
    if direction not in ("rise", "fall"):
        raise ValueError(direction)
    found = []
    for index in range(1, len(x)):
        before, after = y[index - 1] - level, y[index] - level
        if direction == "rise" and before < 0 <= after or direction == "fall" and before > 0 >= after:
            share = before / (before - after)
            found.append(x[index - 1] + share * (x[index] - x[index - 1]))
    return found


def relative_crossings(x, y, reference, share, direction):
    """Crossings of y through share times a second waveform (a level that follows the rail)."""
    difference = [value - share * ref for value, ref in zip(y, reference)]
    return crossings(x, difference, 0.0, direction)


def value_at(x, y, point):
    """Linear interpolation of y at point, which must lie inside x."""
    if not x[0] <= point <= x[-1]:
        raise MeasureError(f"{point:g} lies outside the waveform ({x[0]:g} to {x[-1]:g})")
    for index in range(1, len(x)):
        if x[index] >= point:
            span = x[index] - x[index - 1]
            share = 0.0 if span == 0 else (point - x[index - 1]) / span
            return y[index - 1] + share * (y[index] - y[index - 1])
    return y[-1]


def values_at(x, y, points):
    """Linear interpolation of y at each of points, in one pass where points rise."""
    found, index = [], 1
    for point in points:
        if not x[0] <= point <= x[-1]:
            raise MeasureError(f"{point:g} lies outside the waveform ({x[0]:g} to {x[-1]:g})")
        if point < x[index - 1]:
            index = 1
        while index < len(x) - 1 and x[index] < point:
            index += 1
        span = x[index] - x[index - 1]
        share = 0.0 if span == 0 else (point - x[index - 1]) / span
        found.append(y[index - 1] + share * (y[index] - y[index - 1]))
    return found


def window(x, y, start, stop):
    """Samples of y with start <= x <= stop."""
    picked = [value for position, value in zip(x, y) if start <= position <= stop]
    if not picked:
        raise MeasureError(f"no samples between {start:g} and {stop:g}")
    return picked


# Thresholds from the DC sweep and from the transient search

def sweep_crossings(table, signal, direction):
    """Positions, in samples, at which signal crosses half the rail."""
    rail = column(table, "rail")
    return relative_crossings(list(range(len(rail))), column(table, signal), rail, 0.5, direction)


def sweep_values(table, signal, direction, other):
    """Value of other at every crossing of signal through half the rail."""
    values = column(table, other)
    return [value_at(list(range(len(values))), values, point)
            for point in sweep_crossings(table, signal, direction)]


def sweep_level(table, signal, direction):
    """Rail at which signal crosses half the rail, nearest the sweep's high end."""
    found = sweep_values(table, signal, direction, "rail")
    if not found:
        raise NoCrossing(f"{signal} never crosses half the rail ({direction}) in the sweep")
    return max(found)


def leaving_top(rail, what):
    """Index at which a rail that powers up and holds its top first leaves it."""
    top = max(rail) - 1e-3
    reached = next(index for index, value in enumerate(rail) if value >= top)
    leaving = next((index for index in range(reached, len(rail)) if rail[index] < top), None)
    if leaving is None:
        raise MeasureError(f"{what} never leaves its top")
    return leaving


def first_fall(time, rail, good, what):
    """Time of the comparator's first fall after the rail leaves its top."""
    leaving = leaving_top(rail, what)
    if good[leaving] < 0.5 * rail[leaving]:
        raise MeasureError(f"the comparator reports a low rail when {what} starts to fall")
    falls = [point for point in relative_crossings(time, good, rail, 0.5, "fall") if point >= time[leaving]]
    if not falls:
        raise NoCrossing(f"the comparator never falls on {what}")
    return falls[0]


def read_sweep(folder):
    """Falling and rising halves of the rail's ramp: down from the top to the bottom, then back up.

    The ramp first powers up from 0 V and holds its top; that part is left out, so the halves start
    where the rail first leaves its top."""
    table = read_table(Path(folder) / "dc_sweep.txt")
    leaving = leaving_top(column(table, "rail"), "the rail")
    table = {name: values[leaving - 1:] for name, values in table.items()}
    rail = column(table, "rail")
    bottom = rail.index(min(rail))
    if rail[0] < max(rail) - 1e-3 or rail[-1] < max(rail) - 1e-3:
        raise MeasureError("the rail sweep does not start and end at its top")
    if rail[bottom] > 0.45 or bottom in (0, len(rail) - 1):
        raise MeasureError("the rail sweep does not reach 0.45 V between its ends")
    halves = []
    for start, stop in ((0, bottom + 1), (bottom, len(rail))):
        halves.append({name: values[start:stop] for name, values in table.items()})
    return halves


def sweep_thresholds(down, up):
    """Falling and rising thresholds of RST_N and levels of ready, in volts of rail."""
    return {
        "vth_fall_v": sweep_level(down, "rst", "fall"),
        "vth_rise_v": sweep_level(up, "rst", "rise"),
        "ready_fall_v": sweep_level(down, "ready", "fall"),
        "ready_rise_v": sweep_level(up, "ready", "rise"),
    }


def search_thresholds(folder):
    """Falling and rising thresholds from the slow ramp of the rail, read at the comparator's output.

    The search powers up and holds the rail at its top before the ramp, so the levels are read
    only after the rail first leaves its top."""
    table = read_table(Path(folder) / "search.txt")
    time, rail, good = column(table, "time"), column(table, "rail"), column(table, "good")
    fall = first_fall(time, rail, good, "the search's rail")
    rises = [point for point in relative_crossings(time, good, rail, 0.5, "rise") if point > fall]
    if not rises:
        raise NoCrossing("the comparator never rises again in the search")
    return {"vth_fall_v": value_at(time, rail, fall), "vth_rise_v": value_at(time, rail, rises[0])}


def window_mean(x, y, start, stop):
    """Mean of y over start to stop, by the trapezoid rule on the samples and the interpolated ends."""
    if not x[0] <= start < stop <= x[-1]:
        raise MeasureError(f"{start:g} to {stop:g} lies outside the waveform ({x[0]:g} to {x[-1]:g})")
    points = [(start, value_at(x, y, start))]
    points += [(position, value) for position, value in zip(x, y) if start < position < stop]
    points.append((stop, value_at(x, y, stop)))
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
    return area / (stop - start)


# Bench figures

RELEASED_SHARE = 0.9
BOUNCE_FLOOR_MV = 50.0


def bounce_figures(folder):
    scalars = required_scalars(Path(folder) / "bounce.txt", ("vmon_high", "vmon_low", "bank_peak_a"))
    return {
        "bounce_mv": (scalars["vmon_high"] - scalars["vmon_low"]) * 1e3,
        "bank_peak_ma": scalars["bank_peak_a"] * 1e3,
    }


def released_before(table, point, span=1e-6):
    """True when RST_N sits near the rail over the span that ends at point."""
    time, rail, rst = column(table, "time"), column(table, "rail"), column(table, "rst")
    start = max(time[0], point - span)
    pairs = [(r, v) for t, r, v in zip(time, rail, rst) if start <= t <= point]
    if not pairs:
        raise MeasureError(f"no samples before {point:g} s")
    return all(v >= RELEASED_SHARE * r for r, v in pairs)


def reset_edges(table, direction, after=0.0):
    """Times at which RST_N crosses half the rail."""
    time = column(table, "time")
    found = relative_crossings(time, column(table, "rst"), column(table, "rail"), 0.5, direction)
    return [point for point in found if point >= after]


def source_crossing(table, name, level, direction, after=0.0):
    time = column(table, "time")
    found = [point for point in crossings(time, column(table, name), level, direction) if point >= after]
    if not found:
        raise MeasureError(f"{name} never crosses {level:g} V ({direction}) after {after:g} s")
    return found[0]


# RST_N's own edge at a threshold takes a few microseconds of the ramp; the low-rail peak is read
# from 5 mV of rail below each threshold down
LOW_RAIL_GUARD_V = 5e-3


def low_rail_figures(down, up, fall, rise):
    """Highest RST_N below the thresholds, and every release of RST_N but the one at the rising threshold."""
    peak = None
    for half, threshold in ((down, fall), (up, rise)):
        rail, rst = column(half, "rail"), column(half, "rst")
        below = [value for level, value in zip(rail, rst) if level <= threshold - LOW_RAIL_GUARD_V]
        if not below:
            raise MeasureError("the rail sweep has no point below the threshold")
        peak = max(below) if peak is None else max(peak, max(below))
    releases = len(sweep_crossings(down, "rst", "rise")) + len(sweep_crossings(up, "rst", "rise")) - 1
    return {"low_rail_rst_v": peak, "low_rail_releases": releases}


def at_ready_crossing(half, direction, values, level):
    """values, one per point of half, where ready crosses half the rail in direction nearest level (a rail)."""
    table = dict(half, values=values)
    found = list(zip(sweep_values(table, "ready", direction, "rail"), sweep_values(table, "ready", direction, "values")))
    if not found:
        raise NoCrossing(f"ready never crosses half the rail ({direction}) in the sweep")
    return min(found, key=lambda pair: abs(pair[0] - level))[1]


def difference(half, first, second):
    return [one - other for one, other in zip(column(half, first), column(half, second))]


def ready_margins(down, up, levels):
    """vref minus the tap where ready falls and where it rises."""
    margins = {}
    for half, direction, key in ((down, "fall", "ready_fall_v"), (up, "rise", "ready_rise_v")):
        margin = at_ready_crossing(half, direction, difference(half, "vref", "tap"), levels[key])
        margins[key.replace("_v", "_margin_mv")] = margin * 1e3
    margins["ready_margin_mv"] = min(margins.values())
    return margins


def ready_headroom(down, up, rise_level):
    """vref less node a at the corner's rail, less the same difference where ready rises.

    The down half starts at the corner's rail, after the hold in which vref settles and ready rises."""
    at_top = difference(down, "vref", "a")[0]
    at_rise = at_ready_crossing(up, "rise", difference(up, "vref", "a"), rise_level)
    return {"ready_headroom_mv": (at_top - at_rise) * 1e3}


def figures_dc(folder):
    folder = Path(folder)
    down, up = read_sweep(folder)
    levels = sweep_thresholds(down, up)
    levels["hyst_mv"] = (levels["vth_rise_v"] - levels["vth_fall_v"]) * 1e3
    levels.update(low_rail_figures(down, up, levels["vth_fall_v"], levels["vth_rise_v"]))
    levels.update(ready_margins(down, up, levels))
    levels.update(ready_headroom(down, up, levels["ready_rise_v"]))
    return levels


def figures_threshold(folder):
    """Falling threshold at the comparator's output, after the rail first leaves its top."""
    table = read_table(Path(folder) / "threshold.txt")
    time, rail, good = column(table, "time"), column(table, "rail"), column(table, "good")
    return {"vth_fall_v": value_at(time, rail, first_fall(time, rail, good, "the rail"))}


def figures_dips(folder):
    folder = Path(folder)
    levels = search_thresholds(folder)
    table = read_table(folder / "tran.txt")
    time, source = column(table, "time"), column(table, "src")
    dips = crossings(time, source, 1.10, "fall")
    if len(dips) != 101:
        raise MeasureError(f"the source falls through 1.10 V {len(dips)} times, not 100 dips and the ramp")
    first_dip, ramp = dips[0], dips[-1]
    ramp_start = [point for point in crossings(time, source, 1.149, "fall") if point <= ramp][-1]
    if not released_before(table, first_dip):
        raise MeasureError("RST_N is not released before the first dip")
    crossing = source_crossing(table, "src", levels["vth_fall_v"], "fall", after=ramp_start)
    if time[-1] < crossing + 5e-6:
        raise MeasureError("the run ends less than 5 us after the final falling crossing")
    falls = reset_edges(table, "fall", after=first_dip - 1e-6)
    figures = {
        "trips": float(len([point for point in falls if point < ramp_start])),
        "final_asserts": float(len([point for point in falls if ramp_start <= point <= crossing + 5e-6])),
        "vth_fall_v": levels["vth_fall_v"],
    }
    figures.update(bounce_figures(folder))
    return figures


def figures_brownout(folder):
    folder = Path(folder)
    levels = search_thresholds(folder)
    table = read_table(folder / "tran.txt")
    ramp_start = source_crossing(table, "src", 1.149, "fall")
    if not released_before(table, ramp_start):
        raise MeasureError("RST_N is not released before the ramp")
    crossing = source_crossing(table, "src", levels["vth_fall_v"], "fall")
    edges = reset_edges(table, "fall", after=ramp_start - 1e-6)
    if not edges:
        raise MeasureError("RST_N never asserts")
    figures = {"delay_us": (edges[0] - crossing) * 1e6, "vth_fall_v": levels["vth_fall_v"]}
    figures.update(bounce_figures(folder))
    return figures


def hold_peak(table, rise_level, floor=0.4, after=0.0):
    """Highest RST_N while the source climbs from floor to the rising threshold."""
    time, rst = column(table, "time"), column(table, "rst")
    start = source_crossing(table, "src", floor, "rise", after=after)
    stop = source_crossing(table, "src", rise_level, "rise", after=start)
    return max(window(time, rst, start, stop)), stop


SETTLED_AFTER = 20e-6
AVERAGED_PERIODS = 2


def figures_por(folder):
    folder = Path(folder)
    levels = search_thresholds(folder)
    table = read_table(folder / "tran.txt")
    scalars = required_scalars(folder / "ramp.txt", ("ramp_time_s", "bank_period_s"))
    ramp_time, period = scalars["ramp_time_s"], scalars["bank_period_s"]
    peak, crossing = hold_peak(table, levels["vth_rise_v"])
    edges = reset_edges(table, "rise", after=source_crossing(table, "src", 0.4, "rise"))
    if not edges:
        raise MeasureError("RST_N is never released")
    time, vref = column(table, "time"), column(table, "vref")
    span = AVERAGED_PERIODS * period
    settled_from = ramp_time + SETTLED_AFTER
    at_ramp_end = window_mean(time, vref, ramp_time, ramp_time + span)
    settled = window_mean(time, vref, settled_from, settled_from + span)
    settled_window = window(time, vref, settled_from, settled_from + span)
    figures = {"rst_peak_v": peak, "release_us": (edges[0] - crossing) * 1e6,
               "vth_rise_v": levels["vth_rise_v"],
               "vref_err_mv": abs(at_ramp_end - settled) * 1e3, "vref_v": settled,
               "vref_pp_mv": (max(settled_window) - min(settled_window)) * 1e3}
    figures.update(bounce_figures(folder))
    return figures


def trip_level(table):
    """Ramp level at the first assertion after the ramp starts, and its time."""
    ramp_start = source_crossing(table, "ramp", 1.099, "fall")
    if not released_before(table, ramp_start, span=0.5e-6):
        raise MeasureError("RST_N is not released before the ramp")
    edges = reset_edges(table, "fall", after=ramp_start - 0.5e-6)
    if not edges:
        raise MeasureError("RST_N never asserts on the ramp")
    return value_at(column(table, "time"), column(table, "ramp"), edges[0]), ramp_start, edges[0]


def figures_ripple(folder):
    folder = Path(folder)
    clean_table, rippled_table = read_table(folder / "clean.txt"), read_table(folder / "rippled.txt")
    clean, ramp_start, clean_trip = trip_level(clean_table)
    rippled, _, rippled_trip = trip_level(rippled_table)
    quiet = trip_level(read_table(folder / "quiet.txt"))[0]

    # Ripple that reached the monitor's pin: the rippled rail less the clean one, before either trip
    pairs = [(point, rail) for point, rail in zip(column(rippled_table, "time"), column(rippled_table, "rail"))
             if ramp_start <= point <= min(clean_trip, rippled_trip)]
    clean_rail = values_at(column(clean_table, "time"), column(clean_table, "rail"), [point for point, _ in pairs])
    difference = [rail - clean for (_, rail), clean in zip(pairs, clean_rail)]
    if len(difference) < 2:
        raise MeasureError("no rippled samples between the ramp's start and the trip")
    figures = {"shift_mv": abs(rippled - clean) * 1e3, "bank_shift_mv": abs(clean - quiet) * 1e3,
               "ripple_pp_mv": (max(difference) - min(difference)) * 1e3,
               "trip_clean_v": clean, "trip_ripple_v": rippled, "trip_quiet_v": quiet}
    figures.update(bounce_figures(folder))
    return figures


def figures_idd(folder):
    folder = Path(folder)
    scalars = required_scalars(folder / "idd.txt", ("idd_a", "rst_low_v", "rail_low_v"))
    if scalars["rst_low_v"] < RELEASED_SHARE * scalars["rail_low_v"]:
        raise MeasureError("RST_N is not released while the current is averaged")
    figures = {"idd_ua": scalars["idd_a"] * 1e6}
    figures.update(bounce_figures(folder))
    return figures


def between(points, start, stop):
    return [point for point in points if start < point < stop]


def figures_function(folder):
    folder = Path(folder)
    try:
        levels = search_thresholds(folder)
    except NoCrossing as error:
        # A comparator that never switches in the search has failed the sequence
        print(f"measure function: {error}", file=sys.stderr)
        figures = {"ok": 0.0}
        figures.update(bounce_figures(folder))
        return figures
    table = read_table(folder / "tran.txt")
    fall, rise = levels["vth_fall_v"], levels["vth_rise_v"]

    # Events of the source: power-up, brown-out, recovery and interruption
    start = source_crossing(table, "src", 0.4, "rise")
    hold, power_up = hold_peak(table, rise)
    drop = source_crossing(table, "src", fall, "fall", after=power_up)
    recovery = source_crossing(table, "src", rise, "rise", after=drop)
    collapse = source_crossing(table, "src", 0.4, "fall", after=recovery)
    peak, back_up = hold_peak(table, rise, after=collapse)

    rises = reset_edges(table, "rise", after=start)
    falls = reset_edges(table, "fall", after=start)
    first, second = between(rises, start, drop), between(rises, drop, collapse)
    asserted, last = between(falls, power_up, recovery), between(rises, back_up - 1e-6, math.inf)
    figures = {"hold_peak_v": hold, "rst_peak_v": peak}
    ok = hold < 0.1 and peak < 0.1
    if len(first) == 1 and len(asserted) == 1 and len(second) == 1 and last:
        figures["release_us"] = (first[0] - power_up) * 1e6
        figures["assert_us"] = (asserted[0] - drop) * 1e6
        figures["rerelease_us"] = (second[0] - recovery) * 1e6
        figures["interrupt_release_us"] = (last[0] - back_up) * 1e6
        for name, limit in (("release_us", 20), ("assert_us", 5), ("rerelease_us", 20),
                            ("interrupt_release_us", 20)):
            ok = ok and 0 <= figures[name] <= limit
    else:
        figures["reset_rises"] = float(len(rises))
        figures["reset_falls"] = float(len(between(falls, start, collapse)))
        ok = False
    figures["ok"] = 1.0 if ok else 0.0
    figures.update(bounce_figures(folder))
    return figures


# Largest V(b) - V(a) of a regulating loop at its operating point
REGULATED_MV = 5.0


def figures_loop(folder):
    # Refuse a loop read about an operating point that does not regulate
    point = required_scalars(Path(folder) / "op.txt", ("b_minus_a_mv", "vref_op_v"))
    if abs(point["b_minus_a_mv"]) > REGULATED_MV:
        raise MeasureError(f"the operating point does not regulate: V(b) - V(a) is {point['b_minus_a_mv']:.2f} mV "
                           f"and vref {point['vref_op_v']:.4f} V")
    table = read_table(Path(folder) / "loop.txt")
    frequency, gain, phase = column(table, "frequency"), column(table, "gain_db"), column(table, "phase_deg")
    unity = crossings(frequency, gain, 0.0, "fall")
    if not unity:
        raise MeasureError("the loop gain never falls through 0 dB")
    # Closed-loop settling constant of a loop dominated by one pole
    settle_us = 1e6 / (2 * math.pi * unity[0])
    return {"pm_deg": 180.0 + value_at(frequency, phase, unity[0]),
            "ugf_khz": unity[0] / 1e3, "dc_gain_db": gain[0], "settle_us": settle_us,
            "b_minus_a_mv": point["b_minus_a_mv"], "vref_op_v": point["vref_op_v"]}


BENCHES = {
    "dc": figures_dc, "threshold": figures_threshold, "dips": figures_dips, "brownout": figures_brownout, "por": figures_por,
    "ripple": figures_ripple, "idd": figures_idd, "function": figures_function,
    "loop": figures_loop,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"measure {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
