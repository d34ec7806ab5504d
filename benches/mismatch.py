"""Spread of the dc bench's levels over mismatch samples, per corner."""
import re
import statistics
import sys
from pathlib import Path

FIGURES = ("vth_fall_v", "vth_rise_v", "hyst_mv", "ready_fall_v")


def read_figures(log):
    values = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise SystemExit(f"{log}: no {', '.join(missing)}")
    return values


def main(folders):
    runs = sorted(log for folder in folders for log in Path(folder).glob("spec/dc/*_sample_*/command.log"))
    if not runs:
        raise SystemExit(f"no mismatch samples under {', '.join(folders)}")
    corners = {}
    for log in runs:
        corner = log.parent.name.split("_sample_")[0]
        corners.setdefault(corner, []).append(read_figures(log))
    print(f"{'corner':8} {'figure':13} {'samples':>7} {'mean':>9} {'sigma':>9} {'-3 sigma':>9} {'+3 sigma':>9}")
    for corner, samples in sorted(corners.items()):
        for name in FIGURES:
            values = [sample[name] for sample in samples]
            mean, sigma = statistics.mean(values), statistics.stdev(values)
            print(f"{corner:8} {name:13} {len(values):7d} {mean:9.4f} {sigma:9.4f} "
                  f"{mean - 3 * sigma:9.4f} {mean + 3 * sigma:9.4f}")


if __name__ == "__main__":
    main(sys.argv[1:] or ["build/mismatch"])
