"""python -m fo16.block.report: reports/bank.md from OpenROAD's and OpenSTA's own output on the routed bank."""

import argparse
import collections
import re
import sys
from pathlib import Path

from . import instances, openroad

ROOT = Path(__file__).resolve().parents[2]
CORNERS = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60"}
COMMAND = "make block bank-report"

SCRIPT = """
read_db $::env(FO16_ODB)
read_liberty $::env(FO16_LIB)
read_sdc $::env(FO16_SDC)
read_spef $::env(FO16_SPEF)
set block [ord::get_db_block]
set unit [expr {double([$block getDbUnitsPerMicron])}]
foreach {tag box} [list DIE [$block getDieArea] CORE [$block getCoreArea]] {
    puts "$tag [expr {[$box xMin] / $unit}] [expr {[$box yMin] / $unit}] [expr {[$box xMax] / $unit}] [expr {[$box yMax] / $unit}]"
}
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set place [$inst getLocation]
    puts "INSTANCE [$inst getName] [$master getName] [expr {[$master getWidth] / $unit}] [expr {[$master getHeight] / $unit}]\
 [expr {[lindex $place 0] / $unit}] [expr {[lindex $place 1] / $unit}]"
}
foreach port [get_ports -filter "direction == input"] {
    puts "FROM [get_full_name $port]"
    report_checks -from $port -path_delay max -digits 4
}

# the enable path again, with the earlier driver in the same place on the same route
puts "EARLIER"
unset_dont_touch $::env(FO16_DRIVER)
replace_cell $::env(FO16_DRIVER) $::env(FO16_EARLIER)
report_checks -from $::env(FO16_ENABLE) -path_delay max -digits 4
"""

# The shared enable's port and driver, and the driver it had before fo16_buf_16
ENABLE, DRIVER, EARLIER = "oe_n", "oe_buf", "fo16_buf_8"


class ReportError(Exception):
    pass


def numbers(line, count, what):
    words = line.split()
    try:
        values = [float(word) for word in words[-count:]]
    except ValueError:
        values = []
    if len(words) < count + 1 or len(values) != count:
        raise ReportError(f"{what}: cannot read '{line}'")
    return values


def read(printed, what):
    """Boxes, instances and the worst path from each input port, from the lines that the script printed."""
    found = {"instances": {}, "paths": {}}
    for tag in ("DIE", "CORE"):
        lines = re.findall(rf"^{tag} .*$", printed, re.M)
        if len(lines) != 1:
            raise ReportError(f"{what}: {len(lines)} {tag} lines")
        found[tag.lower()] = numbers(lines[0], 4, what)
    for line in re.findall(r"^INSTANCE .*$", printed, re.M):
        words = line.split()
        if len(words) != 7:
            raise ReportError(f"{what}: cannot read '{line}'")
        found["instances"][words[1]] = (words[2], *numbers(line, 4, what))
    if not found["instances"]:
        raise ReportError(f"{what}: no instance")
    timed, earlier = (re.split(r"^EARLIER$", printed, flags=re.M) + [""])[:2]
    sections = re.split(r"^FROM ", timed, flags=re.M)[1:]
    if not sections:
        raise ReportError(f"{what}: no input port was timed")
    for section in sections:
        port = section.split("\n", 1)[0].strip()
        found["paths"][port] = worst(section, f"{what}: no path from {port}")
    found["earlier"] = worst(earlier, f"{what}: no path from {ENABLE} with {EARLIER} as {DRIVER}")
    return found


def worst(section, error):
    """(endpoint, arrival in ns) of the one path that report_checks printed."""
    end = re.search(r"^Endpoint: (\S+)", section, re.M)
    arrival = re.search(r"^\s*(-?\d+\.\d+)\s+data arrival time", section, re.M)
    if not end or not arrival:
        raise ReportError(error)
    return end[1], float(arrival[1])


def log_text(log):
    try:
        return Path(log).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"cannot read {log} ({error.__class__.__name__})") from None


def wire_length(log):
    """The detailed router's last total, in um."""
    totals = re.findall(r"^Total wire length = (\d+) um", log_text(log), re.M)
    if not totals:
        raise ReportError(f"{log} gives no total wire length")
    return int(totals[-1])


def antenna_violations(log):
    """Nets and pins over the antenna rule in the last check_antennas of the routing log."""
    printed = log_text(log)
    found = []
    for kind in ("net", "pin"):
        counts = re.findall(rf"^\[INFO ANT-\d+\] Found (\d+) {kind} violations\.", printed, re.M)
        if not counts:
            raise ReportError(f"{log} gives no count of antenna {kind} violations")
        found.append(int(counts[-1]))
    return tuple(found)


def tap_gap(placed, core):
    """The longest stretch of a row with no tap, in um: between two taps, or from a tap to the row's end."""
    rows = collections.defaultdict(list)
    for master, width, _, x, y in placed.values():
        if master == instances.TAP:
            rows[y].append((x, x + width))
    x0, y0, x1, y1 = core
    height = next((height for master, _, height, *_ in placed.values() if master == instances.TAP), None)
    if height is None:
        raise ReportError(f"no {instances.TAP} in the block")
    wanted = [round(y0 + height * k, 3) for k in range(round((y1 - y0) / height))]
    lacking = [y for y in wanted if y not in {round(y, 3) for y in rows}]
    if lacking:
        raise ReportError(f"no tap in the rows at y = {', '.join(f'{y:g}' for y in lacking)} um")
    gaps = []
    for taps in rows.values():
        edges = [x0, *(edge for tap in sorted(taps) for edge in tap), x1]
        gaps += [right - left for left, right in zip(edges[::2], edges[1::2])]
    return max(gaps)


def port_key(name):
    """Ports in the netlist's order: by bus, then by bit."""
    bus, bit = re.fullmatch(r"([^\[]+)(?:\[(\d+)\])?", name).groups()
    return bus, int(bit or 0)


def text(figures, length, antennas, netlist_cells):
    tt = figures["tt"]
    (x0, y0, x1, y1), (c0, d0, c1, d1) = tt["die"], tt["core"]
    core_area = (c1 - c0) * (d1 - d0)
    counts = collections.Counter(master for master, *_ in tt["instances"].values())
    logic = sum(width * height for name, (_, width, height, *_) in tt["instances"].items() if name in netlist_cells)
    fills = ", ".join(f"{counts[master]} {master}" for master in instances.FILLS)
    lines = [
        "<!-- Written by fo16/block/report.py from the routed bank; do not edit. -->",
        "# fo16 bank, routed",
        "",
        f"Made by `{COMMAND}` after `make`. The figures are OpenROAD's reading of `build/block/6_final.odb`, the detailed router's wire "
        "length, the antenna check after routing, and OpenSTA's worst path from each input port with the parasitics that the flow extracted "
        "(`6_final.spef`, the same at both corners) and the constraints of `block/bank.sdc`.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| die | {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.1f} um2 |",
        f"| core | {c1 - c0:.2f} x {d1 - d0:.2f} um, {core_area:.1f} um2 |",
        f"| netlist cells | {len(netlist_cells)}, {logic:.1f} um2, {100 * logic / core_area:.1f}% of the core |",
        f"| taps | {counts[instances.TAP]} {instances.TAP}, at most {tap_gap(tt['instances'], tt['core']):.2f} um apart along a row |",
        f"| fills | {fills} |",
        f"| wire length | {length} um |",
        f"| antenna violations | {antennas[0]} nets, {antennas[1]} pins |",
        "",
        "| cell | count |",
        "|---|---|",
    ]
    lines += [f"| {master} | {count} |" for master, count in sorted(counts.items())]
    lines += ["", "| input | worst path to | tt (ns) | ss (ns) |", "|---|---|---|---|"]
    for port in sorted(tt["paths"], key=port_key):
        end, delay = tt["paths"][port]
        slow = figures["ss"]["paths"].get(port)
        if slow is None:
            raise ReportError(f"no ss path from {port}")
        lines.append(f"| {port} | {end} | {delay:.3f} | {slow[1]:.3f} |")
    driver = tt["instances"].get(DRIVER, ("none",))[0]
    (end, delay), (slow_end, slow) = tt["earlier"], figures["ss"]["earlier"]
    lines += ["", f"{DRIVER}, which drives the shared enable, is {driver}. The script then puts {EARLIER} in its place, on the same "
              "route and parasitics, and times the enable again:", "",
              "| driver of the enable | worst path from oe_n | tt (ns) | ss (ns) |", "|---|---|---|---|",
              f"| {driver} | {tt['paths'][ENABLE][0]} | {tt['paths'][ENABLE][1]:.3f} | {figures['ss']['paths'][ENABLE][1]:.3f} |",
              f"| {EARLIER} | {end} | {delay:.3f} | {slow:.3f} |"]
    return "\n".join(lines + [""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fo16.block.report", description=__doc__.split(":", 1)[1].strip())
    parser.add_argument("--block", type=Path, default=ROOT / "build" / "block")
    parser.add_argument("--lib", type=Path, default=ROOT / "build" / "fo16" / "lib")
    parser.add_argument("--out", type=Path, default=ROOT / "reports" / "bank.md")
    args = parser.parse_args(argv)
    try:
        netlist = instances.netlist_instances(ROOT / "block" / "bank.v")
        figures = {}
        for key, corner in CORNERS.items():
            environment = {"FO16_ODB": str(args.block / "6_final.odb"), "FO16_LIB": str(args.lib / f"fo16__{corner}.lib"),
                           "FO16_SDC": str(ROOT / "block" / "bank.sdc"), "FO16_SPEF": str(args.block / "6_final.spef")}
            names = {"FO16_ENABLE": ENABLE, "FO16_DRIVER": DRIVER, "FO16_EARLIER": EARLIER}
            for path in environment.values():
                if not Path(path).is_file():
                    raise ReportError(f"no file {path}")
            try:
                printed = openroad.run(SCRIPT, {**{name: str(Path(value).resolve()) for name, value in environment.items()}, **names})
            except openroad.OpenroadError as error:
                raise ReportError(f"{corner}: {error}") from None
            figures[key] = read(printed, corner)
        log = args.block / "5_2_route.log"
        report = text(figures, wire_length(log), antenna_violations(log), netlist)
    except (ReportError, instances.InstanceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(report)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
