#!/usr/bin/env python3
"""Plot of the whole-monitor DC sweep, from the dc bench's run folder."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def main(folder, output):
    folder = Path(folder)
    print(f"reading the sweeps in {folder}")
    down, up = measure.read_sweep(folder)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for table, style, label in ((down, "-", "falling"), (up, "--", "rising")):
        rail = table["rail"]
        axes.plot(rail, table["vref"], "C0" + style, label=f"vref, {label}")
        axes.plot(rail, table["tap"], "C1" + style, label=f"tap (k VDD), {label}")
        axes.plot(rail, table["ready"], "C2" + style, label=f"ready, {label}")
        axes.plot(rail, table["rst"], "C3" + style, label=f"RST_N, {label}")
    axes.set_xlabel("Rail (V)")
    axes.set_ylabel("Voltage (V)")
    axes.set_title(f"DC sweep of the rail, {folder.name}, schematic")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
