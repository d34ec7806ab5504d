"""Spread of the falling threshold over mismatch samples, per corner, from the threshold bench's logs."""
import re
import statistics
import sys
from pathlib import Path

FIGURES = ("vth_fall_v", "cpu_s")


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
    runs = sorted(log for folder in folders for log in Path(folder).glob("spec/threshold/*_sample_*/command.log"))
    if not runs:
        raise SystemExit(f"no mismatch samples under {', '.join(folders)}")
    corners = {}
    for log in runs:
        corner = log.parent.name.split("_sample_")[0]
        corners.setdefault(corner, []).append(read_figures(log))
    print(f"{'corner':8} {'samples':>7} {'mean (V)':>9} {'sigma (mV)':>10} {'-3 sigma':>9} {'+3 sigma':>9} "
          f"{'min':>9} {'max':>9} {'CPU (s)':>8}")
    for corner, samples in sorted(corners.items()):
        values = [sample["vth_fall_v"] for sample in samples]
        mean, sigma = statistics.mean(values), statistics.stdev(values)
        cpu = sum(sample["cpu_s"] for sample in samples)
        print(f"{corner:8} {len(values):7d} {mean:9.4f} {sigma * 1e3:10.2f} {mean - 3 * sigma:9.4f} "
              f"{mean + 3 * sigma:9.4f} {min(values):9.4f} {max(values):9.4f} {cpu:8.0f}")


if __name__ == "__main__":
    main(sys.argv[1:] or ["build/mismatch"])
