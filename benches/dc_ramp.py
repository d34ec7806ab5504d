"""Run the dc bench's rail ramp (benches/dc.sp) for one corner or sample, then print its figures.

signoff runs this as the dc bench's command, in $SIGNOFF_DIR, with the corner's header and the
core's netlist. The deck is the whole monitor with its reset load; the divider, filter and output
stage come from ip/, as in the other whole-monitor benches, and the core from $SIGNOFF_NETLIST.

ngspice stops some runs of this long, slow ramp on 'timestep too small' in the kit's models, at a
different point for each integration setting (design notes). A run that stops is run again, whole,
with the next setting below; the figures are those of the first run that finishes, and the log
names every setting tried. A run that no setting finishes fails.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Integration settings, in the order tried
SETTINGS = ["method=gear", "method=trap", "method=gear reltol=1e-4"]

STOPPED = re.compile(r"timestep too small|aborted|error", re.IGNORECASE)


def deck(setting):
    pdk = Path(os.environ["PDK_ROOT"])
    stdcells = pdk / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    lines = [
        f"* dc bench, rail ramp, {setting}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
    ]
    lines += [f".include {ROOT / 'ip' / name}.spice" for name in ("bod_divider", "bod_filter", "bod_output")]
    lines += [f".include {stdcells}", f".option {setting}", f".include {ROOT / 'benches/dc.sp'}", ""]
    return "\n".join(lines)


def run(folder, attempt, setting):
    """One ngspice run; True when it finished without an error."""
    deck_path = folder / f"run_{attempt}.sp"
    log_path = folder / f"run_{attempt}.log"
    deck_path.write_text(deck(setting))
    sweep = folder / "dc_sweep.txt"
    if sweep.exists():
        sweep.unlink()
    with open(log_path, "w") as log:
        code = subprocess.call(["ngspice", "-b", str(deck_path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log = log_path.read_text()
    stops = [line for line in log.splitlines() if STOPPED.search(line)]
    finished = code == 0 and not stops and sweep.exists()
    if finished:
        print(f"dc ramp attempt {attempt} ({setting}) finished")
    else:
        at = re.search(r"time = ([0-9.eE+-]+)", log)
        where = f" at {float(at.group(1)) * 1e6:.1f} us" if at else ""
        print(f"dc ramp attempt {attempt} ({setting}) stopped{where} with exit code {code} and "
              f"{len(stops)} message(s) of ngspice; they are in {log_path.name}")
    return finished


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for attempt, setting in enumerate(SETTINGS, start=1):
        if run(folder, attempt, setting):
            break
    else:
        print("dc ramp: no integration setting finished the run", file=sys.stderr)
        return 1
    try:
        figures = measure.figures_dc(folder)
    except measure.MeasureError as error:
        print(f"measure dc: {error}", file=sys.stderr)
        return 1
    figures["ramp_attempts"] = attempt
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
