"""Write doc/crossings.rst from the logs of make crossings."""
import datetime
import re
import sys
from pathlib import Path

CORNERS = {
    "ss_hot": "ss, 70 C, 1.14 V, passives and bipolars worst case",
    "ff_cold": "ff, 0 C, 1.32 V, passives and bipolars best case",
    "ff_hot_low": "ff, 70 C, 1.14 V, passives and bipolars best case",
    "tt_res_bcs_hbt_wcs": "tt, 27 C, 1.2 V, resistors best case, bipolars worst case",
    "tt_res_wcs_hbt_bcs": "tt, 27 C, 1.2 V, resistors worst case, bipolars best case",
}
FIGURES = {
    "dc": ["vth_fall_v", "vth_rise_v", "hyst_mv", "ready_fall_v", "ready_rise_v"],
    "bg_dc": ["vref_v", "sag095_mv", "rise_mv", "vsg085_v", "ready_delay_us", "idd_na"],
    "cmp_dc": ["vtrip_up_mv", "vtrip_dn_mv", "hyst_mv", "idd_na"],
    "div_dc": ["ratio", "tau_us", "idd_na"],
    "flt_delay": ["tdel_fall_us", "tdel_rise_us"],
    "out_lowrail": ["rst_peak_v"],
}


def read_log(path, corner):
    figures, rows = {}, []
    for line in path.read_text().splitlines():
        match = re.match(rf"(\w+) {corner}: (.*)$", line)
        if match and match.group(1) in FIGURES:
            for item in match.group(2).split(", "):
                name, _, value = item.partition("=")
                figures[(match.group(1), name)] = value
        elif line.startswith("row "):
            rows.append(line[4:])
        elif match:
            raise SystemExit(f"{path}: unexpected bench line: {line}")
    missing = [f"{bench}.{name}" for bench, names in FIGURES.items() for name in names
               if (bench, name) not in figures]
    if missing:
        raise SystemExit(f"{path}: no figure {', '.join(missing)}")
    return figures, rows


def main(folder, output):
    logs = {corner: read_log(Path(folder) / f"{corner}.log", corner) for corner in CORNERS}
    lines = [
        "Crossings",
        "=========",
        "",
        "This page is written by ``benches/crossings.py`` from the run of ``make crossings`` on",
        f"{datetime.date.today().isoformat()}, on the schematic. Each block's shortest bench is run once at",
        "the crossings of the specification's ranges that the three sign-off corners leave out, and",
        "the dc bench once without mismatch.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Conditions",
    ]
    for corner, text in CORNERS.items():
        lines += [f"   * - {corner}", f"     - {text}"]
    lines += ["", "Figures", "-------", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Figure"] + [f"     - {corner}" for corner in CORNERS]
    for bench, names in FIGURES.items():
        for name in names:
            lines.append(f"   * - {bench}.{name}")
            lines += [f"     - {logs[corner][0][(bench, name)]}" for corner in CORNERS]
    lines += ["", "Rows", "----", "",
              "The rows of ``signoff/bod.toml`` that these benches feed, as the run printed them:", ""]
    for corner in CORNERS:
        lines += [f"- {row}" for row in logs[corner][1]]
    Path(output).write_text("\n".join(lines) + "\n")
    print(f"wrote {output}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/crossings",
         sys.argv[2] if len(sys.argv) > 2 else "doc/crossings.rst")
