"""Timed paths in OpenSTA and Yosys"""

import collections
import re
from pathlib import Path

from . import kit_tables, liberty

EDGES = ("rise", "fall")
MARKERS = {"rise": "^", "fall": "v"}
CLOCK = "clk"
PERIOD = 10.0

# Report in fs, because the default of two digits in ns reads a 150 ps path only to 5 ps
DIGITS = 6
NANOSECOND = 1e-9

PIN = re.compile(r"^[A-Za-z_][A-Za-z0-9_/\[\]]*$")
STEP = re.compile(r"^afring (step|report) (.*)$")
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
STARTPOINT = re.compile(r"^Startpoint: (\S+)", re.M)
FOUND = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
FANOUT = re.compile(r"^afring fanout (\S+) (\d+)$", re.M)
TOTAL = re.compile(r"^\s*(\d+)\s+(\d+)\s+(\d+)\s*$")

# Count the other pins on the net of every driver. OpenSTA gives an unconnected pin the net NULL and refuses
# get_nets -of_objects on a port, so a port's net is found by its name.
FANOUT_TCL = """proc afring_fanout {net} {
  if {$net eq "NULL" || $net eq ""} { return 0 }
  return [expr {[llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] - 1}]
}
foreach pin [get_pins */*] {
  if {[get_property $pin direction] eq "output"} {
    puts "afring fanout [get_full_name $pin] [afring_fanout [get_nets -quiet -of_objects $pin]]"
  }
}
foreach port [all_inputs] {
  puts "afring fanout [get_name $port] [afring_fanout [get_nets -quiet [get_name $port]]]"
}
"""

Arrival = collections.namedtuple("Arrival", "startpoint time")
Message = collections.namedtuple("Message", "step text")
Timing = collections.namedtuple("Timing", "arrivals messages reports")
RoundTrip = collections.namedtuple("RoundTrip", "library annotated sdf")
Mapping = collections.namedtuple("Mapping", "cells unmapped")


class StaError(liberty.LibertyError):
    pass


# Reports

def parse_report(text, pin, edge):
    """Startpoint and data arrival time in s of a report_checks report of one path to a pin and edge."""
    label = f"{pin} {edge}"
    if edge not in EDGES:
        raise StaError(f"{label}: the edge must be one of {EDGES}")
    if "No paths found" in text:
        raise StaError(f"{label}: OpenSTA found no path")
    startpoint = STARTPOINT.search(text)
    if startpoint is None:
        raise StaError(f"{label}: the report has no startpoint:\n{text.strip()}")

    # Take the first arrival line, which closes the launch side of the path
    lines = text.splitlines()
    found = [number for number, line in enumerate(lines) if "data arrival time" in line]
    if not found:
        raise StaError(f"{label}: the report has no data arrival time:\n{text.strip()}")
    arrival = ARRIVAL.match(lines[found[0]])
    if arrival is None:
        raise StaError(f"{label}: cannot read the arrival line {lines[found[0]].strip()!r}")

    # Check the edge at the endpoint
    endpoint = re.compile(rf"^[\s\d.-]*\s([v^])\s+{re.escape(pin)}\s+\(")
    edges = [match[1] for match in map(endpoint.match, lines[:found[0]]) if match]
    if not edges:
        raise StaError(f"{label}: the path does not end at {pin}:\n{text.strip()}")
    if edges[-1] != MARKERS[edge]:
        raise StaError(f"{label}: the path ends with {pin} {'rising' if edges[-1] == '^' else 'falling'}")
    return Arrival(startpoint[1], float(arrival[1]) * NANOSECOND)


def split_output(output):
    """Lines of an OpenSTA run grouped by the step or report marker printed before them."""
    sections, current = [], ("step", "start")
    lines = []
    for line in output.splitlines():
        marker = STEP.match(line)
        if marker:
            sections.append((current, lines))
            current, lines = (marker[1], marker[2]), []
        else:
            lines.append(line)
    sections.append((current, lines))
    return sections


def unannotated(lines):
    """Drivers that report_parasitic_annotation lists as unannotated and as partially unannotated."""
    drivers = {"unannotated": [], "partially unannotated": []}
    kind = None
    for line in lines:
        found = FOUND.match(line)
        if found:
            kind = found[2]
        elif kind and re.match(r"^ \S", line):
            drivers[kind].append(line.strip())
    return drivers


def check_annotation(lines, spef):
    """Fail unless every driver with a load is annotated from the SPEF."""
    drivers = unannotated(lines)
    fanout = {name: int(count) for name, count in FANOUT.findall("\n".join(lines))}
    missing = [name for name in drivers["unannotated"] if fanout.get(name, 1) > 0]
    if missing:
        raise StaError(f"{spef} holds no parasitics for the nets driven by {', '.join(missing)}")

    # OpenSTA drops the wire capacitance of a net whose loads no resistor reaches, with no warning
    if drivers["partially unannotated"]:
        raise StaError(f"{spef} leaves loads of {', '.join(drivers['partially unannotated'])} unreached by any *RES "
                       "resistor, so OpenSTA would drop the wire capacitance of those nets")


def check_sdf_annotation(lines, sdf):
    """Fail unless the SDF annotated every delay arc of the design."""
    totals = [TOTAL.match(line) for line in lines]
    totals = [match for match in totals if match]
    if not totals:
        raise StaError(f"OpenSTA printed no annotation count for {sdf}:\n" + "\n".join(lines))
    total, annotated, left = map(int, totals[0].groups())
    if left or annotated != total or not total:
        raise StaError(f"{sdf} annotated {annotated} of {total} delay arcs")


# Inputs

def existing(path, what):
    path = Path(path).resolve()
    if not path.is_file():
        raise StaError(f"{what} {path} does not exist")
    return path


def timing_script(files, top, paths, slew, clock, period, constraints, write_sdf):
    """OpenSTA script that reads a design, clocks it and reports the arrival of each path, with a marker line ahead
    of every step."""
    lines = ["puts {afring step liberty}", f"read_liberty {{{files['liberty']}}}",
             "puts {afring step verilog}", f"read_verilog {{{files['verilog']}}}",
             "puts {afring step link}", f"link_design {top}"]
    if "spef" in files:
        lines += ["puts {afring step spef}", f"read_spef {{{files['spef']}}}"]
    if "sdf" in files:
        lines += ["puts {afring step sdf}", f"read_sdf {{{files['sdf']}}}",
                  "puts {afring step sdf_annotation}", "report_annotated_delay"]
    if "spef" in files:
        lines += ["puts {afring step annotation}", "report_parasitic_annotation -report_unannotated", FANOUT_TCL]

    # Clock the design from its port, with the clock's slew on every input
    lines += ["puts {afring step constraints}", "set_cmd_units -time ns -capacitance pF",
              f"create_clock -name {clock} -period {period:.9g} [get_ports {clock}]",
              "set_propagated_clock [all_clocks]", f"set_input_transition {slew:.9g} [all_inputs]", *constraints]

    # Report the paths launched by the clock, so that the clear arc from the reset port is never taken, or those from
    # the path's own start port
    for pin, edge, *start in paths:
        origin = f"[get_ports {{{start[0]}}}]" if start else f"[get_clocks {clock}]"
        lines += [f"puts {{afring report {pin} {edge}}}",
                  f"report_checks -unconstrained -from {origin} -{edge}_to {{{pin}}} -digits {DIGITS}"]
    if write_sdf:
        lines += ["puts {afring step write_sdf}", f"write_sdf -digits {DIGITS} -no_timestamp {{{write_sdf}}}"]
    return "\n".join(lines) + "\nputs {afring step end}\n"


def arrivals(library, verilog, top, spef, paths, slew, clock=CLOCK, period=PERIOD, sdf=None, write_sdf=None,
             constraints=(), timeout=liberty.STA_TIMEOUT):
    """Arrival of each (pin, edge) of paths launched by the clock, or of each (pin, edge, start port) of paths from
    that port, from one OpenSTA run that reads a library, a Verilog netlist, its SPEF (None for a design with no
    wire) and optionally an SDF.

    The slew and period are in ns, constraints are extra SDC lines, and write_sdf is a path for the design's SDF.
    Returns a Timing of Arrival by (pin, edge) in s, the errors and warnings that OpenSTA printed, and the reports.
    """
    files = {"liberty": existing(library, "library"), "verilog": existing(verilog, "Verilog netlist")}
    if spef is not None:
        files["spef"] = existing(spef, "SPEF")
    if sdf is not None:
        files["sdf"] = existing(sdf, "SDF")
    if not liberty.NAME.match(top) or not liberty.NAME.match(clock):
        raise StaError(f"top module {top!r} or clock port {clock!r} is not a Verilog name")
    paths = [tuple(path) for path in paths]
    for path in paths:
        if len(path) not in (2, 3) or not all(PIN.match(str(name)) for name in path[:1] + path[2:]) or path[1] not in EDGES:
            raise StaError(f"path {path!r} needs a pin name, an edge of {EDGES} and optionally a start port")
    if len({path[:2] for path in paths}) != len(paths):
        raise StaError("a pin and edge is asked for twice")
    if not paths:
        raise StaError("no path was asked for")
    if write_sdf is not None:
        write_sdf = Path(write_sdf).resolve()
        write_sdf.parent.mkdir(parents=True, exist_ok=True)
        write_sdf.unlink(missing_ok=True)

    # Run OpenSTA and sort its output by step
    script = timing_script(files, top, paths, float(slew), clock, float(period), list(constraints), write_sdf)
    try:
        output = liberty.run_sta(script, f"{files['verilog']} with {files['liberty']}", timeout, quiet=False)
    except liberty.LibertyError as error:
        raise StaError(str(error)) from None
    sections = split_output(output)
    if sections[-1][0] != ("step", "end"):
        raise StaError(f"OpenSTA stopped before the end of its script:\n{output.strip()}")

    # Collect messages and parse each part
    messages, reports = [], {}
    for (kind, name), lines in sections:
        messages += [Message(name, line.strip()) for line in lines if liberty.MESSAGE.match(line)]
        if kind == "report":
            pin, edge = name.split(" ")
            reports[(pin, edge)] = "\n".join(lines)
        elif name == "annotation":
            check_annotation(lines, files["spef"])
        elif name == "sdf_annotation":
            check_sdf_annotation(lines, files["sdf"])
    found = {path[:2]: parse_report(reports.get(path[:2], ""), *path[:2]) for path in paths}
    if write_sdf is not None and not write_sdf.is_file():
        raise StaError(f"OpenSTA wrote no SDF at {write_sdf}")
    return Timing(found, messages, reports)


def sdf_round_trip(library, verilog, top, spef, sdf, paths, slew, clock=CLOCK, period=PERIOD, constraints=(),
                   timeout=liberty.STA_TIMEOUT):
    """Arrivals computed from the library by the run that writes the SDF, and arrivals of a fresh run that reads it
    back; returns a RoundTrip of both Timings and the SDF path."""
    settings = {"clock": clock, "period": period, "constraints": constraints, "timeout": timeout}
    written = arrivals(library, verilog, top, spef, paths, slew, write_sdf=sdf, **settings)
    annotated = arrivals(library, verilog, top, spef, paths, slew, sdf=sdf, **settings)
    return RoundTrip(written, annotated, Path(sdf).resolve())


def differences(first, second):
    """Difference in s of each arrival of second from first, which must time the same paths from the same
    startpoints."""
    if sorted(first) != sorted(second):
        raise StaError(f"the arrivals time different paths: {sorted(first)} and {sorted(second)}")
    moved = [" ".join(path) for path in first if first[path].startpoint != second[path].startpoint]
    if moved:
        raise StaError(f"the paths to {', '.join(moved)} start from different points")
    return {path: second[path].time - first[path].time for path in first}


# Mapping with Yosys

def flip_flop_cells(library):
    """Cells of a library that hold an ff group."""
    path = existing(library, "library")
    try:
        parsed = kit_tables.parse(path.read_text(errors="replace"), str(path))
    except kit_tables.KitTableError as error:
        raise StaError(str(error)) from None
    return [cell.arguments[0] for cell in parsed.children("cell") if cell.arguments and cell.children("ff")]


def map_counter(verilog, library, top="counter", timeout=liberty.YOSYS_TIMEOUT):
    """Map an RTL design onto a library, flip-flops with dfflibmap and logic with ABC; returns a Mapping of the count
    of each library cell and of each cell left unmapped."""
    library = existing(library, "library")
    if not flip_flop_cells(library):
        raise StaError(f"{library.name} holds no flip-flop (no cell with an ff group), so the registers of {top} "
                       "cannot be mapped onto it")
    cells, files = liberty.run_mapping(verilog, library, top, [f'dfflibmap -liberty "{library}"'], timeout)

    # Sort the mapped cells, padding and internal cells counting as unmapped
    counts = collections.Counter(cell["type"] for cell in liberty.module_cells(files["mapped.json"], top, verilog))
    mapped = {kind: count for kind, count in sorted(counts.items()) if kind in cells}
    unmapped = {kind: count for kind, count in sorted(counts.items()) if kind not in cells}
    return Mapping(mapped, unmapped)
