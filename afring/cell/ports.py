"""Timed paths from an input port through one cell into cell pins"""

import dataclasses
from pathlib import Path

import numpy as np

from ..spice import kit as kits, runner
from . import design, kit_tables, sequence, sta, waveform
from .measure import MAX_STEP, BenchError, crossing

PORT_DESIGN = "designs/ports.v"

# the port that create_clock takes, held low, and the port held high
CLOCK, HELD = "clk", "hold"

# threshold crossings of each driven port's rising and falling edge, and the settling time after the second, in s
FIRST, SECOND, SETTLE = 0.5e-9, 1.5e-9, 1.0e-9

# the port slews: indices of the kit's slew index (18.6 ps and 174 ps)
SLEW_INDICES = (0, 2)


class PortError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Case:
    """One port path: the driven port, the pin kind that its cell drives (cell/pin), the fanout, the endpoint that
    OpenSTA reports (a pin or an output port) and its net, and the edges compared as {edge at the load pin: edge at
    the endpoint}."""
    port: str
    load: str
    fanout: int
    endpoint: str
    net: str
    edges: dict


def cases(chip):
    """The port paths of a design: every input port but CLOCK and HELD drives one cell of one input, whose output
    drives pins of one kind. A register pin ends the path (its data pin rising and falling, a clear or preset only
    releasing); a combinational load ends it at the output port of the first load, which must drive one."""
    found = []
    for port, direction in chip.ports.items():
        if direction != "input" or port in (CLOCK, HELD):
            continue
        drivers = chip.fanout(port)
        if len(drivers) != 1:
            raise PortError(f"{chip.path}: port {port} drives {len(drivers)} pins, not one cell")
        driver = chip.instance(drivers[0][0])
        senses = {arc.get("timing_sense") for arc in chip.cells[driver.cell]["arcs"] if arc["related_pin"] == drivers[0][1]}
        if senses != {"negative_unate"}:
            raise PortError(f"{chip.path}: the cell {driver.name} on port {port} does not invert, and the port's rise "
                            "is taken to make the load pin fall")
        outputs = [pin for pin in driver.pins if chip.direction(driver, pin) == "output" and driver.pins[pin]]
        if len(outputs) != 1:
            raise PortError(f"{chip.path}: the cell {driver.name} on port {port} has {len(outputs)} driven outputs")
        net = driver.pins[outputs[0]]
        loads = chip.fanout(net)
        kinds = {(chip.instance(name).cell, pin) for name, pin in loads}
        if not loads or len(kinds) != 1:
            raise PortError(f"{chip.path}: the net {net} of port {port} drives {len(kinds)} kinds of pin")
        cell, pin = kinds.pop()
        first = chip.instance(loads[0][0])
        description = chip.cells[cell]
        if "ff" in description or "latch" in description:
            storage = sequence.storage(cell, description)
            asynchronous = {name: level for name, level in filter(None, (storage.clear, storage.preset))}
            edges = ["rise" if asynchronous[pin] == 0 else "fall"] if pin in asynchronous else list(sta.EDGES)
            found.append(Case(port, f"{cell}/{pin}", len(loads), f"{first.name}/{pin}", net,
                              {edge: edge for edge in edges}))
            continue
        ends = [name for name in first.pins.values() if chip.ports.get(name) == "output"]
        if len(ends) != 1:
            raise PortError(f"{chip.path}: the load {first.name} of port {port} drives no output port")
        sense = next(arc["timing_sense"] for arc in description["arcs"] if arc["related_pin"] == pin)
        if sense not in ("positive_unate", "negative_unate"):
            raise PortError(f"{chip.path}: {cell} is {sense} from {pin}, and a port path needs one sense")
        flip = {"rise": "fall", "fall": "rise"} if sense == "negative_unate" else {"rise": "rise", "fall": "fall"}
        found.append(Case(port, f"{cell}/{pin}", len(loads), ends[0], ends[0], {edge: flip[edge] for edge in sta.EDGES}))
    if not found:
        raise PortError(f"{chip.path} holds no port path")
    return found


def port_edges(chip, driven):
    """The edges of every port: CLOCK low, HELD high and each driven port rising at FIRST and falling at SECOND."""
    missing = [port for port in (CLOCK, HELD) if chip.ports.get(port) != "input"]
    if missing:
        raise PortError(f"{chip.path} has no input port {', '.join(missing)}")
    return {CLOCK: 0, HELD: 1} | {port: 0 for port in driven}


def transient_job(folder, chip, driven, header, netlist, slew, vdd, thresholds):
    """A transient of the port design with no wire, every driven port making a rise and a fall at table slew slew
    (ns) by the thresholds' driver waveform."""
    edges = sequence.Stimulus(port_edges(chip, driven), vdd, thresholds, MAX_STEP)
    for port in driven:
        edges.ramp(port, FIRST, True, slew)
        edges.ramp(port, SECOND, False, slew)
    stop = float(np.ceil((edges.end() + SETTLE) / MAX_STEP) * MAX_STEP)
    return design.design_job(folder, chip, edges, header, netlist, vdd, "* none", stop)


def arrivals(plot, found, vdd, thresholds):
    """{(endpoint, edge at the endpoint): arrival in s} of every case, from the port's input-threshold crossing to the
    endpoint's; a crossing that is missing fails."""
    measured = {}
    for case in found:
        for load_edge, end_edge in case.edges.items():
            # the driving cell inverts: the load pin falls when the port rises at FIRST
            port_rising = load_edge == "fall"
            name = "rise" if port_rising else "fall"
            start = crossing(plot["time"], plot[f"v({design.node(case.port)})"],
                             thresholds[f"input_threshold_pct_{name}"] / 100 * vdd, port_rising,
                             after=(FIRST if port_rising else SECOND) - 0.5e-9)
            if start is None:
                raise PortError(f"port {case.port} makes no {name} edge")
            end = crossing(plot["time"], plot[f"v({design.node(case.net)})"],
                           thresholds[f"output_threshold_pct_{end_edge}"] / 100 * vdd, end_edge == "rise", after=start)
            if end is None or end > start + 1.5e-9:
                raise PortError(f"{case.endpoint} makes no {end_edge} edge after the {name} edge of {case.port}")
            measured[case.endpoint, end_edge] = end - start
    return measured


def simulate(kit, chip, found, folder, slew, driver, corner, temp, header, netlist, vdd):
    """(arrivals, wall seconds) of one PSP transient of the port design at table slew slew (ns)."""
    thresholds, _, _ = kit_tables.kit_header(kit.folder / kits.KIT_LIBERTY)
    thresholds = waveform.Thresholds(thresholds, driver)
    netlist = Path(netlist or kit.folder / kits.KIT_CELLS)
    try:
        job = transient_job(folder, chip, [case.port for case in found], kits.model_header(kit, corner, temp, header),
                            netlist, slew, vdd, thresholds)
    except BenchError as error:
        raise PortError(str(error)) from None
    wall, _, plots = runner.timed(kit, job)
    return arrivals(plots["design.raw"][0], found, vdd, thresholds), wall


def sta_arrivals(library, found, slew, verilog=PORT_DESIGN, top=None):
    """OpenSTA's Timing of every case of the port design at port slew slew (ns): the clock on CLOCK, the inputs and
    outputs at zero delay from it, no wire."""
    top = top or design.read_verilog(verilog).module
    paths = [(case.endpoint, end_edge, case.port) for case in found for end_edge in case.edges.values()]
    constraints = [f"set_input_delay 0 -clock {CLOCK} [get_ports {{{' '.join(case.port for case in found)}}}]",
                   f"set_output_delay 0 -clock {CLOCK} [all_outputs]"]
    return sta.arrivals(library, verilog, top, None, paths, slew, clock=CLOCK, constraints=constraints)


def compare(found, slew, transient, timed):
    """Rows (port, load, fanout, slew in ns, edge at the load pin, transient arrival, OpenSTA arrival, error in %)."""
    rows = []
    for case in found:
        for load_edge, end_edge in case.edges.items():
            key = (case.endpoint, end_edge)
            if key not in transient or key not in timed:
                raise PortError(f"{case.endpoint} {end_edge}: no arrival in the transient or in OpenSTA")
            measured, computed = transient[key], timed[key].time
            if not measured > 0:
                raise PortError(f"{case.endpoint} {end_edge}: the transient's arrival is {measured!r} s")
            rows.append((case.port, case.load, case.fanout, slew, load_edge, measured, computed,
                         100 * (computed - measured) / measured))
    return rows


def run(kit, libraries, driver, runs, args, pool):
    """({library name: rows}, [OpenSTA messages], transient seconds) of the port design at each port slew: one PSP
    transient per slew, its ports driven by the libraries' driver waveform."""
    chip = design.read_verilog(PORT_DESIGN)
    found = cases(chip)
    _, slews, _ = kit_tables.kit_header(kit.folder / kits.KIT_LIBERTY)
    port_slews = [slews[index] for index in SLEW_INDICES]
    transients = {slew: pool.submit(simulate, kit, chip, found, Path(runs) / f"ports-s{slew:g}".replace(".", "p"),
                                    slew, driver, args.corner, args.temp, args.header, args.netlist, args.vdd)
                  for slew in port_slews}
    timed = {(name, slew): sta_arrivals(library, found, slew, top=chip.module)
             for name, library in libraries.items() for slew in port_slews}
    rows, wall = {name: [] for name in libraries}, 0.0
    for slew in port_slews:
        measured, seconds = transients[slew].result()
        wall += seconds
        for name in libraries:
            rows[name] += compare(found, slew, measured, timed[name, slew].arrivals)
    messages = [message for timing in timed.values() for message in timing.messages]
    return rows, messages, wall


def worst(rows):
    if not rows:
        raise PortError("no port path edge was compared")
    return max(rows, key=lambda row: abs(row[7]))


def table(rows):
    """Markdown lines of every port path edge with each library's arrival and error."""
    names = list(rows)
    lines = ["| Port | Load pin | Fanout | Port slew (ps) | Edge at the load pin | PSP transient (ps) | "
             + " | ".join(f"{name} OpenSTA (ps) | {name} error (%)" for name in names) + " |",
             "|---|---|---|---|---|---|" + "---|---|" * len(names)]
    for index, row in enumerate(rows[names[0]]):
        cells = [row[0], row[1], str(row[2]), f"{row[3] * 1e3:.1f}", row[4], f"{row[5] * 1e12:.2f}"]
        for name in names:
            other = rows[name][index]
            cells += [f"{other[6] * 1e12:.2f}", f"{other[7]:+.2f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return lines
