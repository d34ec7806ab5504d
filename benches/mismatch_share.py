#!/usr/bin/env python3
"""Share of each device group in the falling threshold's mismatch sigma, outside CI.

For each group a copy of the project is made in which every kit device outside the group carries
mm_ok=0, so that only the group draws mismatch. The threshold bench then runs with the same
samples in each copy, and the sigma of its falling threshold is that group's share.

Usage: mismatch_share.py [--samples N] [--corner CORNER] [--jobs N] [GROUP ...]
"""
import argparse
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_DEVICES = re.compile(r"\s(sg13_lv_nmos|sg13_lv_pmos|npn13G2|rhigh|rppd|cap_cmim)(\s|$)")

# Groups: (file, subcircuit, instance pattern); a device matching none is in "rest"
GROUPS = {
    "amplifier pair": [("bod_bandgap.spice", "bod_bandgap_amp", r"XM[12]$")],
    "amplifier loads": [("bod_bandgap.spice", "bod_bandgap_amp", r"XM[34]$")],
    "amplifier tail": [("bod_bandgap.spice", "bod_bandgap_amp", r"XM5$"),
                       ("bod_bandgap.spice", "bod_bandgap_core", r"XMN[12]$")],
    "mirror": [("bod_bandgap.spice", "bod_bandgap_core", r"XM[ABRI]\d+$")],
    "bipolar arrays": [("bod_npn_arrays.spice", None, r"XQ\d+$")],
    "reference resistors": [("bod_bandgap.spice", "bod_bandgap_core", r"XR(2A\d?|1|2B\d?|3[AB])$")],
    "comparator": [("bod_comparator.spice", None, r".*")],
    "divider": [("bod_divider.spice", None, r".*")],
}


def in_group(group, file_name, subcircuit, instance):
    for name, sub, pattern in GROUPS.get(group, []):
        if name == file_name and (sub is None or sub == subcircuit) and re.match(pattern, instance):
            return True
    return False


def in_any_group(file_name, subcircuit, instance):
    return any(in_group(group, file_name, subcircuit, instance) for group in GROUPS)


def quiet_netlist(text, file_name, group):
    """The netlist with mm_ok=0 on every kit device outside group ('all' keeps every draw)."""
    lines, subcircuit = [], None
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            subcircuit = fields[1]
        elif fields and fields[0].lower() == ".ends":
            subcircuit = None
        elif fields and fields[0].upper().startswith("X") and KIT_DEVICES.search(line.split("$")[0]):
            instance = fields[0]
            if group == "rest":
                keep = not in_any_group(file_name, subcircuit, instance)
            else:
                keep = group == "all" or in_group(group, file_name, subcircuit, instance)
            if not keep:
                body, _, comment = line.partition("$")
                line = body.rstrip() + " mm_ok=0" + (" $" + comment if comment else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def prepare(group, folder):
    if folder.exists():
        shutil.rmtree(folder)
    for part in ("ip", "benches", "signoff"):
        shutil.copytree(ROOT / part, folder / part)
    for path in (folder / "ip").glob("*.spice"):
        path.write_text(quiet_netlist(path.read_text(), path.name, group))


def thresholds(out):
    values = []
    for log in sorted(out.glob("spec/threshold/*_sample_*/command.log")):
        match = re.search(r"^vth_fall_v = (\S+)$", log.read_text(), re.M)
        if not match:
            raise SystemExit(f"{log}: no vth_fall_v")
        values.append(float(match.group(1)))
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("groups", nargs="*", default=["all", *GROUPS, "rest"])
    arguments = parser.parse_args()
    results = {}
    for group in arguments.groups:
        folder = ROOT / "build/share" / group.replace(" ", "_")
        print(f"mismatch share: {group}, {arguments.samples} samples at {arguments.corner}", flush=True)
        prepare(group, folder)
        command = ["signoff", "sim", "benches/mismatch.toml", "threshold", "--corner", arguments.corner,
                   "--samples", str(arguments.samples), "-j", str(arguments.jobs), "--out", str(folder / "out")]
        subprocess.run(command, cwd=folder, stdout=subprocess.DEVNULL, check=False)
        values = thresholds(folder / "out")
        if len(values) != arguments.samples:
            raise SystemExit(f"{group}: {len(values)} of {arguments.samples} samples gave a threshold")
        results[group] = (statistics.mean(values), statistics.stdev(values))
    print(f"\n{'group':22} {'mean (V)':>9} {'sigma (mV)':>10}")
    for group, (mean, sigma) in results.items():
        print(f"{group:22} {mean:9.4f} {sigma * 1e3:10.2f}")
    parts = [sigma for group, (_, sigma) in results.items() if group != "all"]
    if parts:
        print(f"{'root sum of squares':22} {'':9} {sum(part ** 2 for part in parts) ** 0.5 * 1e3:10.2f}")


if __name__ == "__main__":
    sys.exit(main())
