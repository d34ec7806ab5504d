#!/usr/bin/env python3
"""Plot of the dc bench's rail ramp at each corner given, from the bench's run folders.

Usage: plot_dc.py OUTPUT.png RUN_FOLDER [RUN_FOLDER ...], one folder per corner, for example
build/signoff/bod/spec/dc/tt."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def main(output, folders):
    figure, panels = plt.subplots(1, len(folders), figsize=(4.0 * len(folders), 4.0), dpi=100, sharey=True)
    if len(folders) == 1:
        panels = [panels]
    for axes, folder in zip(panels, map(Path, folders)):
        print(f"reading the ramp in {folder}")
        down, up = measure.read_sweep(folder)
        for table, style, label in ((down, "-", "falling"), (up, "--", "rising")):
            rail = table["rail"]
            axes.plot(rail, table["vref"], "C0" + style, label=f"vref, {label}")
            axes.plot(rail, table["tap"], "C1" + style, label=f"tap, {label}")
            axes.plot(rail, table["a"], "C4" + style, label=f"node a, {label}")
            axes.plot(rail, table["ready"], "C2" + style, label=f"ready, {label}")
            axes.plot(rail, table["rst"], "C3" + style, label=f"RST_N, {label}")
        axes.set_xlabel("Rail (V)")
        axes.set_title(f"{folder.name}, schematic")
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("Voltage (V)")
    panels[0].legend(fontsize=6, ncol=2)
    figure.suptitle("dc bench: the rail ramped down to 0.4 V and back")
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2:])
