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


def window(x, y, start, stop):
    """Samples of y with start <= x <= stop."""
    picked = [value for position, value in zip(x, y) if start <= position <= stop]
    if not picked:
        raise MeasureError(f"no samples between {start:g} and {stop:g}")
    return picked


def first_after(values, point):
    later = [value for value in values if value >= point]
    return later[0] if later else None


# Thresholds from the down and up DC sweeps

def sweep_level(table, signal, direction):
    """Rail at which signal crosses half the rail, nearest the sweep's high end."""
    rail = column(table, "rail")
    found = relative_crossings(rail, column(table, signal), rail, 0.5, direction)
    if not found:
        raise NoCrossing(f"{signal} never crosses half the rail ({direction}) in the sweep")
    return max(found)


def read_sweep(folder):
    """Falling and rising halves of the rail sweep: up, down and up again."""
    table = read_table(Path(folder) / "dc_sweep.txt")
    sweep = column(table, "v-sweep")
    if max(sweep) < 3.0 - 1e-6 or min(sweep) > 1e-6:
        raise MeasureError("the rail sweep does not run from 0 to 3")
    halves = []
    for start, stop in ((1.0, 2.0 - 1e-9), (2.0, 3.0 + 1e-9)):
        picked = [index for index, value in enumerate(sweep) if start - 1e-9 <= value <= stop]
        halves.append({name: [values[index] for index in picked] for name, values in table.items()})
    return halves


def sweep_thresholds(down, up):
    """Falling and rising thresholds of RST_N and levels of ready, in volts of rail."""
    return {
        "vth_fall_v": sweep_level(down, "rst", "fall"),
        "vth_rise_v": sweep_level(up, "rst", "rise"),
        "ready_fall_v": sweep_level(down, "ready", "fall"),
        "ready_rise_v": sweep_level(up, "ready", "rise"),
    }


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


def figures_dc(folder):
    folder = Path(folder)
    levels = sweep_thresholds(*read_sweep(folder))
    levels["hyst_mv"] = (levels["vth_rise_v"] - levels["vth_fall_v"]) * 1e3
    return levels


def figures_dips(folder):
    folder = Path(folder)
    table = read_table(folder / "tran.txt")
    first_dip = source_crossing(table, "src", 1.10, "fall")
    if not released_before(table, first_dip):
        raise MeasureError("RST_N is not released before the first dip")
    figures = {"trips": float(len(reset_edges(table, "fall", after=first_dip - 1e-6)))}
    figures.update(bounce_figures(folder))
    return figures


def figures_brownout(folder):
    folder = Path(folder)
    levels = sweep_thresholds(*read_sweep(folder))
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


def hold_peak(table, rise_level, floor=0.4):
    """Highest RST_N while the source climbs from floor to the rising threshold."""
    time, source, rst = column(table, "time"), column(table, "src"), column(table, "rst")
    start = source_crossing(table, "src", floor, "rise")
    stop = source_crossing(table, "src", rise_level, "rise")
    return max(window(time, rst, start, stop)), stop


def figures_por(folder):
    folder = Path(folder)
    levels = sweep_thresholds(*read_sweep(folder))
    table = read_table(folder / "tran.txt")
    peak, crossing = hold_peak(table, levels["vth_rise_v"])
    edges = reset_edges(table, "rise", after=source_crossing(table, "src", 0.4, "rise"))
    if not edges:
        raise MeasureError("RST_N is never released")
    figures = {"rst_peak_v": peak, "release_us": (edges[0] - crossing) * 1e6,
               "vth_rise_v": levels["vth_rise_v"]}
    figures.update(bounce_figures(folder))
    figures["cpu_s"] = analysis_seconds(Path(folder) / "run.log")
    figures["cpu_per_us_s"] = figures["cpu_s"] / (column(table, "time")[-1] * 1e6)
    return figures


def analysis_seconds(log):
    """ngspice's own total analysis time, from its rusage report in the run's log."""
    if not log.is_file():
        raise MeasureError(f"{log.name} is missing")
    for line in log.read_text(errors="replace").splitlines():
        if line.strip().startswith("Total analysis time (seconds)"):
            try:
                return float(line.split("=")[1])
            except (IndexError, ValueError) as error:
                raise MeasureError(f"unreadable analysis time: {line!r}") from error
    raise MeasureError("the log has no analysis time")


def figures_interrupt(folder):
    folder = Path(folder)
    levels = sweep_thresholds(*read_sweep(folder))
    table = read_table(folder / "tran.txt")
    collapse = source_crossing(table, "src", 1.0, "fall")
    if not released_before(table, collapse):
        raise MeasureError("RST_N is not released before the interruption")
    time, source, rst = column(table, "time"), column(table, "src"), column(table, "rst")
    start = source_crossing(table, "src", 0.4, "rise", after=collapse)
    stop = source_crossing(table, "src", levels["vth_rise_v"], "rise", after=collapse)
    edges = reset_edges(table, "rise", after=stop - 1e-6)
    if not edges:
        raise MeasureError("RST_N is not released after the interruption")
    figures = {"rst_peak_v": max(window(time, rst, start, stop)), "release_us": (edges[0] - stop) * 1e6}
    figures.update(bounce_figures(folder))
    return figures


def trip_level(table):
    """Clean ramp level at the first assertion after the ramp starts."""
    ramp_start = source_crossing(table, "ramp", 1.099, "fall")
    if not released_before(table, ramp_start):
        raise MeasureError("RST_N is not released before the ramp")
    edges = reset_edges(table, "fall", after=ramp_start - 1e-6)
    if not edges:
        raise MeasureError("RST_N never asserts on the ramp")
    return value_at(column(table, "time"), column(table, "ramp"), edges[0])


def figures_ripple(folder):
    folder = Path(folder)
    clean = trip_level(read_table(folder / "clean.txt"))
    rippled = trip_level(read_table(folder / "rippled.txt"))
    figures = {"shift_mv": abs(rippled - clean) * 1e3, "trip_clean_v": clean, "trip_ripple_v": rippled}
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


def figures_function(folder):
    folder = Path(folder)
    try:
        levels = sweep_thresholds(*read_sweep(folder))
    except NoCrossing as error:
        # A monitor whose reset never switches in its own sweep has failed the sequence
        print(f"measure function: {error}", file=sys.stderr)
        figures = {"ok": 0.0}
        figures.update(bounce_figures(folder))
        return figures
    table = read_table(folder / "tran.txt")
    peak, power_up = hold_peak(table, levels["vth_rise_v"])
    drop = source_crossing(table, "src", levels["vth_fall_v"], "fall", after=power_up)
    recovery = source_crossing(table, "src", levels["vth_rise_v"], "rise", after=drop)
    rises = reset_edges(table, "rise", after=source_crossing(table, "src", 0.4, "rise"))
    falls = reset_edges(table, "fall", after=power_up)
    figures = {"hold_peak_v": peak}
    ok = peak < 0.1
    if len(rises) == 2 and len(falls) == 1 and rises[0] < falls[0] < rises[1]:
        figures["release_us"] = (rises[0] - power_up) * 1e6
        figures["assert_us"] = (falls[0] - drop) * 1e6
        figures["rerelease_us"] = (rises[1] - recovery) * 1e6
        ok = ok and 0 <= figures["release_us"] <= 20 and 0 <= figures["assert_us"] <= 5
        ok = ok and 0 <= figures["rerelease_us"] <= 20
    else:
        figures["reset_rises"] = float(len(rises))
        figures["reset_falls"] = float(len(falls))
        ok = False
    figures["ok"] = 1.0 if ok else 0.0
    figures.update(bounce_figures(folder))
    return figures


def figures_startup(folder):
    folder = Path(folder)
    table = read_table(folder / "tran.txt")
    ramp_time = required_scalars(folder / "ramp.txt", ("ramp_time_s",))["ramp_time_s"]
    time, vref = column(table, "time"), column(table, "vref")
    figures = {"vref_err_mv": abs(value_at(time, vref, ramp_time) - vref[-1]) * 1e3, "vref_v": vref[-1]}
    figures.update(bounce_figures(folder))
    return figures


def figures_loop(folder):
    table = read_table(Path(folder) / "loop.txt")
    frequency, gain, phase = column(table, "frequency"), column(table, "gain_db"), column(table, "phase_deg")
    unity = crossings(frequency, gain, 0.0, "fall")
    if not unity:
        raise MeasureError("the loop gain never falls through 0 dB")
    return {"pm_deg": 180.0 + value_at(frequency, phase, unity[0]),
            "ugf_khz": unity[0] / 1e3, "dc_gain_db": gain[0]}


BENCHES = {
    "dc": figures_dc, "dips": figures_dips, "brownout": figures_brownout, "por": figures_por,
    "ripple": figures_ripple, "idd": figures_idd, "function": figures_function,
    "startup": figures_startup, "loop": figures_loop, "interrupt": figures_interrupt,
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
