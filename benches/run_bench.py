"""Run one transient bench for a corner or sample, then print its figures.

signoff runs this as the bench's command, in $SIGNOFF_DIR, with the corner's header and the listed
cell's netlist. The deck is benches/BENCH.sp (the whole monitor with its loads) or
benches/blocks/BENCH.sp (one block). The cell comes from $SIGNOFF_NETLIST and the other blocks from
ip/; ngspice keeps the first definition of a subcircuit, so the deck's own includes of a block that
the netlist holds are ignored.

ngspice stops some runs on 'timestep too small' in the kit's models, at a point that moves with the
integration setting (design notes). A run that stops, or that ends before the stop time of one of
its analyses, is run again whole, in a folder of its own, with the next setting. The figures are
those of the first attempt that finishes. A run that no setting finishes fails. The whole-monitor
benches' figures come from benches/measure.py, on the finished attempt's files copied into the run
folder; a block bench's are the lines 'name = value' of the finished attempt's log.

The dc bench runs twice in each attempt: a fast ramp finds the four levels, then a ramp that is
slow only near each of them measures them.
"""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Integration settings, in the order tried. Each bench starts with the one that its figures were set
# on, trapezoidal unless it is named here.
SETTINGS = ["method=trap", "method=gear", "method=gear reltol=1e-4"]
FIRST_SETTING = {
    "dc": "method=gear",
    "bg_dc": "method=gear reltol=1e-4", "cmp_dc": "method=gear reltol=1e-4",
    "cmp_delay": "method=gear reltol=1e-4", "div_dc": "method=gear reltol=1e-4",
}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", re.MULTILINE)
STOPPED = re.compile(r"timestep too small|simulation\(s\) aborted|^\s*error", re.IGNORECASE | re.MULTILINE)

# dc ramp: rates in V/s, levels in V
RAMP_TOP_RATE = 10e3
RAMP_FAST_RATE = 4e3
RAMP_HIGH = 1.12
RAMP_BOTTOM = 0.4
RAMP_POWER_UP = 10e-6
RAMP_HOLD_UNTIL = 70e-6
RAMP_TAIL = 10e-6

# Slow windows around each level that the fast pass finds: (direction, rate in V/s, lag side in V).
# The fast pass reads a falling level low and a rising one high by its lag, so each window reaches
# further on the side that the lag hides. Over 63 runs at 4 mV/us the lag was at most 18 mV at the
# thresholds, 36 mV at ready's fall and 54 mV at ready's rise, which waits out ready's delay
# (design notes).
LEVELS = {
    "vth_fall_v": ("down", 0.2e3, 0.028),
    "ready_fall_v": ("down", 0.05e3, 0.045),
    "ready_rise_v": ("up", 0.05e3, 0.065),
    "vth_rise_v": ("up", 0.2e3, 0.028),
}
WINDOW_FAR_SIDE = 0.006
# A level read within this much of its window's first edge had too little slow ramp before it
WINDOW_GUARD = 0.004
# A level read outside its window widens the window on that side, and the slow ramp runs again
SLOW_PASSES = 2


class RunError(Exception):
    """An attempt that ngspice did not finish; seconds is the CPU time that it used."""

    def __init__(self, message, seconds=0.0):
        super().__init__(message)
        self.seconds = seconds


# Deck

def deck_text(title, bench_deck, setting, rail=None):
    pdk = Path(os.environ["PDK_ROOT"])
    stdcells = pdk / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    lines = [f"* {title}, {setting}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / 'ip' / name}.spice" for name in ("bod_divider", "bod_filter", "bod_output")]
    lines += [f".include {stdcells}", f".include {bench_deck}"]
    if rail:
        lines += rail
    # Include the corner's header last, so its parameters replace the deck's defaults
    lines += [f".include {os.environ['SIGNOFF_HEADER']}", f".option {setting}", ""]
    return "\n".join(lines)


def reached_end(folder):
    """Check the deck's own record of each analysis: its last time point against its stop time."""
    path = folder / "reached.txt"
    if not path.is_file():
        raise RunError("the deck wrote no reached.txt")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise RunError(f"reached.txt line {number} is not 'analysis end stop': {line!r}")
        try:
            end, stop = float(fields[1]), float(fields[2])
        except ValueError as error:
            raise RunError(f"reached.txt line {number} holds no numbers: {line!r}") from error
        records.append((fields[0], end, stop))
    if not records:
        raise RunError("reached.txt is empty")
    short = [f"{name} ended at {end * 1e6:.3f} us of {stop * 1e6:.3f} us" for name, end, stop in records
             if end < stop * (1 - 1e-6)]
    if short:
        raise RunError("; ".join(short))
    return len(records)


def run_ngspice(folder, text):
    """One ngspice run in folder; the CPU seconds it used."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "reached.txt").unlink(missing_ok=True)
    (folder / "run.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "run.log", "w") as log:
        code = subprocess.call(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = (folder / "run.log").read_text(errors="replace")
    stops = STOPPED.findall(log)
    if code != 0 or stops:
        at = re.search(r"time = ([0-9.eE+-]+)", log)
        where = f" at {float(at.group(1)) * 1e6:.2f} us" if at else ""
        raise RunError(f"ngspice stopped{where} with exit code {code} and {len(stops)} message(s)", seconds)
    try:
        reached_end(folder)
    except RunError as error:
        error.seconds = seconds
        raise
    return seconds


# dc ramp

def ramp_points(top, down_windows=(), up_windows=()):
    """Corners of the dc bench's rail: power-up, hold, down to the bottom and back up to the top.

    Each window is (low, high, rate) in volts and V/s; outside them the rail moves at the fast rate,
    or at the top rate above RAMP_HIGH."""
    points = [(0.0, 0.0), (RAMP_POWER_UP, top), (RAMP_HOLD_UNTIL, top)]
    for start, stop, windows in ((top, RAMP_BOTTOM, down_windows), (RAMP_BOTTOM, top, up_windows)):
        edges = {start, stop} | {min(max(edge, RAMP_BOTTOM), top) for low, high, _ in windows
                                 for edge in (low, high)}
        if RAMP_BOTTOM < RAMP_HIGH < top:
            edges.add(RAMP_HIGH)
        edges = sorted(edges, reverse=start > stop)
        for first, second in zip(edges, edges[1:]):
            middle = (first + second) / 2
            rate = RAMP_TOP_RATE if middle > RAMP_HIGH else RAMP_FAST_RATE
            for low, high, window_rate in windows:
                if low <= middle <= high:
                    rate = min(rate, window_rate)
            points.append((points[-1][0] + abs(second - first) / rate, second))
    return points


def slow_windows(levels):
    """Slow window (low, high, rate) of each level, from the levels of the fast pass."""
    windows = {}
    for name, (direction, rate, lag_side) in LEVELS.items():
        level = levels[name]
        if direction == "down":
            windows[name] = (level - WINDOW_FAR_SIDE, level + lag_side, rate)
        else:
            windows[name] = (level - lag_side, level + WINDOW_FAR_SIDE, rate)
    return windows


def windows_of(windows, direction):
    return [window for name, window in windows.items() if LEVELS[name][0] == direction]


def outside_windows(levels, windows):
    """Levels of a slow pass that lie outside their windows or within WINDOW_GUARD of the first edge."""
    outside = []
    for name, (low, high, _) in windows.items():
        level = levels[name]
        if LEVELS[name][0] == "down":
            inside = low <= level <= high - WINDOW_GUARD
        else:
            inside = low + WINDOW_GUARD <= level <= high
        if not inside:
            outside.append(name)
    return outside


def widened_windows(levels, windows):
    """Each window whose level lies outside it, widened on that side by the level's lag side."""
    widened = dict(windows)
    for name in outside_windows(levels, windows):
        low, high, rate = windows[name]
        direction, _, lag_side = LEVELS[name]
        level = levels[name]
        if level < low + (WINDOW_GUARD if direction == "up" else 0.0):
            low = min(low, level) - lag_side
        else:
            high = max(high, level) + lag_side
        widened[name] = (low, high, rate)
    return widened


def check_windows(levels, windows):
    """Each level of the slow pass lies inside its window, after at least WINDOW_GUARD of slow ramp.

    A level outside its window was read where the rail moved fast, so the run fails."""
    for name in outside_windows(levels, windows):
        low, high, _ = windows[name]
        raise measure.MeasureError(
            f"{name} of the slow ramp ({levels[name]:.4f} V) lies outside its slow window ({low:.4f} V to "
            f"{high:.4f} V, with {WINDOW_GUARD * 1e3:.0f} mV of slow ramp before the level)")


def rail_lines(points):
    corners = " ".join(f"{time:.9g} {level:.6f}" for time, level in points)
    return [f"Vrail vmon 0 PWL({corners})", f".csparam ramp_end={points[-1][0] + RAMP_TAIL:.9g}"]


def run_dc(folder, setting):
    """Fast ramp, then the ramp with slow windows; the CPU seconds of all passes and the last windows."""
    deck = ROOT / "benches/dc.sp"
    top = float(os.environ["SIGNOFF_VDD"])
    fast = folder / "fast"
    seconds = run_ngspice(fast, deck_text("dc bench, fast ramp", deck, setting, rail_lines(ramp_points(top))))
    levels = measure.sweep_thresholds(*measure.read_sweep(fast))
    print("dc fast ramp: " + ", ".join(f"{name} {value:.4f} V" for name, value in levels.items()))
    windows = slow_windows(levels)
    for slow_pass in range(1, SLOW_PASSES + 1):
        points = ramp_points(top, windows_of(windows, "down"), windows_of(windows, "up"))
        try:
            seconds += run_ngspice(folder, deck_text("dc bench, slow windows", deck, setting, rail_lines(points)))
        except RunError as error:
            error.seconds += seconds
            raise
        levels = measure.sweep_thresholds(*measure.read_sweep(folder))
        outside = outside_windows(levels, windows)
        if not outside or slow_pass == SLOW_PASSES:
            break
        windows = widened_windows(levels, windows)
        print(f"dc slow pass {slow_pass}: {', '.join(outside)} outside the slow windows, which are widened: "
              + ", ".join(f"{name} {windows[name][0]:.4f} V to {windows[name][1]:.4f} V" for name in outside))
    return seconds, windows


# Attempts

def settings_for(bench):
    first = FIRST_SETTING.get(bench, SETTINGS[0])
    return [first] + [setting for setting in SETTINGS if setting != first]


def deck_for(bench):
    for path in (ROOT / "benches" / f"{bench}.sp", ROOT / "benches/blocks" / f"{bench}.sp"):
        if path.is_file():
            return path
    return None


def logged_figures(log):
    """Figures that a block deck printed as 'name = value', the last value of each name."""
    figures = {name: float(value) for name, value in FIGURE.findall(log.read_text(errors="replace"))}
    if not figures:
        raise measure.MeasureError(f"{log.parent.name}/{log.name} prints no figure")
    return figures


def main(arguments):
    deck = deck_for(arguments[0]) if len(arguments) == 1 else None
    if deck is None:
        print("usage: run_bench.py BENCH, for a deck benches/BENCH.sp or benches/blocks/BENCH.sp", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    settings = settings_for(bench)
    cpu = 0.0
    try:
        for attempt, setting in enumerate(settings, start=1):
            attempt_folder = folder / f"attempt_{attempt}"
            if attempt_folder.exists():
                shutil.rmtree(attempt_folder)
            try:
                if bench == "dc":
                    seconds, windows = run_dc(attempt_folder, setting)
                else:
                    seconds = run_ngspice(attempt_folder, deck_text(f"{bench} bench", deck, setting))
            except RunError as error:
                cpu += error.seconds
                print(f"{bench} attempt {attempt} ({setting}) failed: {error}; see {attempt_folder.name}")
                continue
            cpu += seconds
            print(f"{bench} attempt {attempt} ({setting}) finished")
            break
        else:
            print(f"{bench}: no integration setting finished the run", file=sys.stderr)
            return 1

        # Measure the finished attempt's files in the run folder
        for path in attempt_folder.glob("*.txt"):
            shutil.copy(path, folder / path.name)
        if bench in measure.BENCHES:
            figures = measure.BENCHES[bench](folder)
        else:
            figures = logged_figures(attempt_folder / "run.log")
        if bench == "dc":
            check_windows(figures, windows)
    except measure.MeasureError as error:
        print(f"measure {bench}: {error}", file=sys.stderr)
        return 1
    figures["attempts"] = float(attempt)
    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
