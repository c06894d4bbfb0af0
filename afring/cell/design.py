"""Timed-path designs"""

import dataclasses
import re
from pathlib import Path

import numpy as np

from ..device.sweep import render
from ..spice import kit as kits, runner
from . import kit_tables, liberty, sequence, waveform
from .measure import MAX_STEP, BenchError, crossings, ramp_time, subckt_ports

# wire capacitance of a net: a fixed part and a part per fanout pin, in farads
WIRE_CAP, PIN_CAP = 1e-15, 0.5e-15

# resistance in ohms that joins the pins of a lumped SPEF net
TIE = 0.001

# transient: clock period, rising clock edges after reset, reset release (threshold crossing) and supply
PERIOD = 1e-9
CYCLES = 4
RELEASE = 0.25e-9
VDD = 1.2

TOKEN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*|[(),;.]|\S")
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
DECLARATIONS = ("input", "output", "wire")
REFUSED = {"assign": "assign statements", "inout": "inout ports", "reg": "reg declarations",
           "parameter": "parameters", "localparam": "parameters", "defparam": "parameters", "always": "always blocks",
           "initial": "initial blocks", "generate": "generate blocks", "supply0": "supply nets",
           "supply1": "supply nets", "tri": "tri nets", "function": "functions", "task": "tasks"}
KEYWORDS = {"module", "endmodule", *DECLARATIONS, *REFUSED}
UNREAD_MARKS = {"[": "vectors", "=": "assignments", "#": "parameters", "'": "constants", "\\": "escaped names",
                "`": "compiler directives", "/": "block comments", "*": "attributes"}


class DesignError(ValueError):
    pass


@dataclasses.dataclass
class Instance:
    name: str
    cell: str
    pins: dict
    line: int


@dataclasses.dataclass
class Design:
    """A flat structural netlist: ports with their directions in header order, nets in declaration order (ports
    first), and instances whose pins map to a net or to None where the pin is left open."""
    path: Path
    module: str
    ports: dict
    nets: list
    instances: list
    cells: dict

    def direction(self, instance, pin):
        return self.cells[instance.cell]["pins"][pin]["direction"]

    def fanout(self, net):
        """(instance, pin) of every input pin on the net."""
        return [(instance.name, pin) for instance in self.instances for pin, found in instance.pins.items()
                if found == net and self.direction(instance, pin) == "input"]

    def drivers(self, net):
        """Input ports named net and (instance, pin) of every output pin on the net."""
        ports = [net] if self.ports.get(net) == "input" else []
        return ports + [(instance.name, pin) for instance in self.instances for pin, found in instance.pins.items()
                        if found == net and self.direction(instance, pin) == "output"]

    def instance(self, name):
        return next(instance for instance in self.instances if instance.name == name)


# Verilog reading

class Tokens:
    def __init__(self, path, text):
        self.path, self.items, self.position = path, [], 0
        for number, line in enumerate(text.splitlines(), 1):
            for word in TOKEN.findall(line.split("//", 1)[0]):
                self.items.append((word, number))
        self.last = max(1, len(text.splitlines()))

    def fail(self, message, line=None):
        raise DesignError(f"{self.path}:{line or self.line()}: {message}")

    def line(self):
        return self.items[self.position][1] if self.position < len(self.items) else self.last

    def peek(self):
        return self.items[self.position][0] if self.position < len(self.items) else None

    def take(self, expected=None):
        if self.position >= len(self.items):
            self.fail("the file ends before endmodule")
        word, line = self.items[self.position]
        if word in UNREAD_MARKS:
            self.fail(f"{UNREAD_MARKS[word]} are not read ({word!r})")
        if expected is not None and word != expected:
            self.fail(f"expected {expected!r}, found {word!r}")
        self.position += 1
        return word

    def name(self, what):
        word = self.take()
        if not NAME.match(word):
            self.fail(f"expected {what}, found {word!r}")
        if word in REFUSED:
            self.fail(f"{REFUSED[word]} are not read")
        if word in KEYWORDS:
            self.fail(f"expected {what}, found {word!r}")
        return word

    def names(self, what, closing):
        """A list of names separated by commas up to the closing mark, which is taken."""
        found = [self.name(what)]
        while self.peek() == ",":
            self.take(",")
            found.append(self.name(what))
        self.take(closing)
        return found


def read_verilog(path, descriptions=None):
    """One structural module of described cells, checked."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"design {path} does not exist")
    descriptions = descriptions if descriptions is not None else liberty.load_descriptions()
    tokens = Tokens(path, path.read_text(errors="replace"))

    # module header
    tokens.take("module")
    module = tokens.name("a module name")
    module_line = tokens.line()
    tokens.take("(")
    if tokens.peek() == ")":
        tokens.take(")")
        header = []
    else:
        header = tokens.names("a port name", ")")
    tokens.take(";")
    for index, port in enumerate(header):
        if port in header[:index]:
            tokens.fail(f"port {port} is listed twice", module_line)

    # declarations and instances up to endmodule
    ports, nets, instances, lines = {}, [], [], {}
    while (word := tokens.peek()) != "endmodule":
        line = tokens.line()
        if word in DECLARATIONS:
            tokens.take()
            for name in tokens.names("a net name", ";"):
                declare(tokens, word, name, line, header, ports, nets, lines)
        else:
            instance = read_instance(tokens, descriptions)
            if instance.name in lines:
                tokens.fail(f"instance {instance.name} is declared twice (first on line {lines[instance.name]})",
                            instance.line)
            lines[instance.name] = instance.line
            instances.append(instance)
    tokens.take("endmodule")
    if tokens.peek() is not None:
        tokens.fail("only one module is read, and text follows endmodule")

    undeclared = [port for port in header if port not in ports]
    if undeclared:
        tokens.fail(f"port {', '.join(undeclared)} has no input or output declaration", module_line)
    ports = {port: ports[port] for port in header}
    nets = list(header) + [net for net in nets if net not in ports]
    cells = {instance.cell: descriptions[instance.cell] for instance in instances}
    design = Design(path, module, ports, nets, instances, cells)
    check_connections(design, tokens, lines)
    return design


def declare(tokens, kind, name, line, header, ports, nets, lines):
    # a port may also be declared a wire, as netlist writers do
    if name in lines and not (kind == "wire" and name in ports and name not in nets):
        tokens.fail(f"{name} is declared twice (first on line {lines[name]})", line)
    if kind == "wire":
        nets.append(name)
        lines.setdefault(name, line)
        return
    if name not in header:
        tokens.fail(f"{kind} {name} is not in the port list of the module", line)
    ports[name] = kind
    lines[name] = line


def read_instance(tokens, descriptions):
    line = tokens.line()
    cell = tokens.name("a cell name")
    name = tokens.name("an instance name")
    if cell not in descriptions:
        tokens.fail(f"cell {cell} of instance {name} is not described in cells.toml", line)
    described = descriptions[cell]["pins"]
    tokens.take("(")
    pins = {}
    while tokens.peek() != ")":
        if tokens.peek() != ".":
            tokens.fail(f"instance {name} connects by position, and only named connections are read")
        tokens.take(".")
        pin = tokens.name("a pin name")
        if pin not in described:
            tokens.fail(f"{cell} has no pin {pin} (instance {name})")
        if pin in pins:
            tokens.fail(f"pin {pin} of instance {name} is connected twice")
        tokens.take("(")
        pins[pin] = None if tokens.peek() == ")" else tokens.name("a net name")
        tokens.take(")")
        if tokens.peek() != ")":
            tokens.take(",")
    tokens.take(")")
    tokens.take(";")
    for pin, group in described.items():
        pins.setdefault(pin, None)
        if pins[pin] is None and group["direction"] == "input":
            tokens.fail(f"input pin {pin} of instance {name} is not connected", line)
    return Instance(name, cell, pins, line)


def check_connections(design, tokens, lines):
    """Every net is declared and connected, and every net with a load has exactly one driver."""
    for instance in design.instances:
        for pin, net in instance.pins.items():
            if net is not None and net not in design.nets:
                tokens.fail(f"net {net} of {instance.name}/{pin} is not declared", instance.line)
    for net in design.nets:
        drivers = design.drivers(net)
        loads = design.fanout(net) + ([net] if design.ports.get(net) == "output" else [])
        if not drivers and not loads:
            tokens.fail(f"net {net} connects no pin", lines[net])
        if len(drivers) > 1:
            tokens.fail(f"net {net} has {len(drivers)} drivers ({', '.join(map(pin_name, drivers))})", lines[net])
        if loads and not drivers:
            tokens.fail(f"net {net} has no driver", lines[net])


def pin_name(pin):
    return pin if isinstance(pin, str) else "/".join(pin)


# Wire capacitance and SPEF

def wire_capacitance(design):
    """Lumped capacitance of every net in farads: the fixed part plus a part for every input pin on the net."""
    return {net: round(WIRE_CAP + PIN_CAP * len(design.fanout(net)), 21) for net in design.nets}


def picofarads(farads):
    return repr(round(farads * 1e12, 9))


def spef(design, comment):
    """The design's wire capacitance as IEEE 1481 SPEF, one lumped net at a time."""
    capacitance = wire_capacitance(design)
    lines = [f"// {comment}", '*SPEF "IEEE 1481-1998"', f'*DESIGN "{design.module}"', '*DATE ""',
             '*VENDOR "afring"', '*PROGRAM "afring spef"', '*VERSION ""',
             '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"', "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
             "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "", "*PORTS"]
    lines += [f"{port} {'I' if direction == 'input' else 'O'}" for port, direction in design.ports.items()]

    # place each net's capacitance on its driver and tie every other pin to it by 1 mOhm, because OpenSTA drops the
    # capacitance of a net whose pins the network does not join
    for net in design.nets:
        driver = design.drivers(net)[0]
        source = driver if isinstance(driver, str) else ":".join(driver)
        lines += ["", f"*D_NET {net} {picofarads(capacitance[net])}", "*CONN"]
        pins = []
        if net in design.ports:
            lines.append(f"*P {net} {'I' if design.ports[net] == 'input' else 'O'}")
            pins.append(net)
        for instance in design.instances:
            for pin, found in instance.pins.items():
                if found == net:
                    lines.append(f"*I {instance.name}:{pin} {'I' if design.direction(instance, pin) == 'input' else 'O'}")
                    pins.append(f"{instance.name}:{pin}")
        lines += ["*CAP", f"1 {source} {picofarads(capacitance[net])}"]
        loads = [pin for pin in pins if pin != source]
        if loads:
            lines += ["*RES"] + [f"{index} {source} {pin} {TIE}" for index, pin in enumerate(loads, 1)]
        lines.append("*END")
    return "\n".join(lines) + "\n"


def write_spef(verilog_path, spef_path):
    """Write the SPEF of a Verilog design; returns the design."""
    design = read_verilog(verilog_path)
    comment = f"Generated by python3 -m afring spef {verilog_path} {spef_path}; edit the Verilog netlist instead"
    Path(spef_path).write_text(spef(design, comment))
    return design


# PSP transient

def registers(design):
    """(instance, storage) of every flip-flop and latch of the design."""
    return [(instance, sequence.storage(instance.cell, design.cells[instance.cell])) for instance in design.instances
            if "ff" in design.cells[instance.cell] or "latch" in design.cells[instance.cell]]


def source_port(design, net):
    """The input port that drives net, directly or through a row of cells of one input each (buffers and inverters),
    else None."""
    seen = set()
    while net not in seen:
        seen.add(net)
        if design.ports.get(net) == "input":
            return net
        drivers = [driver for driver in design.drivers(net) if not isinstance(driver, str)]
        if len(drivers) != 1:
            return None
        instance = design.instance(drivers[0][0])
        inputs = [pin for pin in instance.pins if design.direction(instance, pin) == "input"]
        if len(inputs) != 1 or "ff" in design.cells[instance.cell] or "latch" in design.cells[instance.cell]:
            return None
        net = instance.pins[inputs[0]]
    return None


def compared_pins(design):
    """(instance, pin) of every register data pin that a cell drives, in instance order, leaving out those that an
    input port drives through buffers or inverters alone, whose paths start at the port and not at the clock."""
    pins = []
    for instance, storage in registers(design):
        if source_port(design, instance.pins[storage.data]) is None:
            pins.append((instance.name, storage.data))
    return pins


@dataclasses.dataclass
class Schedule:
    """The input ports by their part (reset ports with their active level) and the times of the transient in
    seconds: the reset release, the rising clock edges and the stop, each taken at the input threshold."""
    clock: str
    resets: dict
    data: list
    release: float
    edges: list
    stop: float
    max_step: float = MAX_STEP


def schedule(design):
    registered = registers(design)
    if not registered:
        raise DesignError(f"{design.path}: the design holds no register")

    # find the clock port and the reset ports from the register pins that they drive, through buffers and inverters
    clocks = {source_port(design, instance.pins[storage.clock]) for instance, storage in registered}
    if None in clocks:
        unclocked = [instance.name for instance, storage in registered
                     if source_port(design, instance.pins[storage.clock]) is None]
        raise DesignError(f"{design.path}: no input port drives the clock of {', '.join(unclocked)} through buffers "
                          "and inverters alone")
    if len(clocks) != 1:
        raise DesignError(f"{design.path}: the registers are clocked by {len(clocks)} ports ({', '.join(sorted(clocks))}), "
                          "and the transient drives exactly one")
    resets = {}
    for instance, storage in registered:
        for pin, level in filter(None, (storage.clear, storage.preset)):
            net = instance.pins[pin]
            if design.ports.get(net) != "input":
                continue
            if resets.setdefault(net, level) != level:
                raise DesignError(f"{design.path}: port {net} drives asynchronous pins active at both levels")
    clock = clocks.pop()
    data = [port for port, direction in design.ports.items()
            if direction == "input" and port != clock and port not in resets]

    edges = [round(PERIOD * (1 + index), 15) for index in range(CYCLES)]
    stop = float(np.ceil((edges[-1] + PERIOD) / MAX_STEP) * MAX_STEP)
    return Schedule(clock, resets, data, RELEASE, edges, stop)


def stimulus(plan, slew, vdd, thresholds):
    """Edges of the input ports by the thresholds' driver waveform: the reset released once, the clock starting
    high, and the data toggled at each falling clock edge before a rising one."""
    initial = {plan.clock: 1, **plan.resets} | {port: 0 for port in plan.data}
    ramps = sequence.Stimulus(initial, vdd, thresholds, plan.max_step)
    for port, level in plan.resets.items():
        ramps.ramp(port, plan.release, level == 0, slew)
    for edge in plan.edges:
        ramps.ramp(plan.clock, edge - PERIOD / 2, False, slew)
        for port in plan.data:
            ramps.ramp(port, edge - PERIOD / 2, not ramps.level(port), slew)
        ramps.ramp(plan.clock, edge, True, slew)
    ramps.ramp(plan.clock, plan.edges[-1] + PERIOD / 2, False, slew)
    return ramps


def node(net):
    return f"n_{net}"


def instance_line(design, instance, ports):
    """The subcircuit line of an instance, in the port order of the cell's SPICE netlist."""
    description = design.cells[instance.cell]
    supplies = {supply: "vdd" if kind == "primary_power" else "0" for supply, kind in description["supplies"].items()}
    missing = [pin for pin in list(instance.pins) + list(supplies) if pin not in ports]
    if missing:
        raise DesignError(f"{design.path}:{instance.line}: the SPICE subcircuit {instance.cell} has no port "
                          f"{', '.join(missing)}")
    nodes = []
    for port in ports:
        if port in supplies:
            nodes.append(supplies[port])
        elif port not in instance.pins:
            raise DesignError(f"{design.path}:{instance.line}: port {port} of the SPICE subcircuit {instance.cell} "
                              "is not a described pin")
        elif instance.pins[port] is None:
            nodes.append(f"open_{instance.name}_{port}")
        else:
            nodes.append(node(instance.pins[port]))
    return f"x{instance.name} {' '.join(nodes)} {instance.cell}"


def check_node_names(design):
    # ngspice folds names to lower case, so two Verilog names that differ only in case would share a node
    for kind, names in (("net", design.nets), ("instance", [instance.name for instance in design.instances])):
        folded = {}
        for name in names:
            if folded.setdefault(name.lower(), name) != name:
                raise DesignError(f"{design.path}: {kind}s {folded[name.lower()]} and {name} differ only in case, "
                                  "which SPICE does not tell apart")


def transient_job(folder, design, plan, header, netlist, slew, vdd, thresholds):
    """A transient of the whole design: every instance on the supplies, the wire capacitance on every net and the
    ports driven by edges at table slew slew (ns)."""
    wires = "\n".join(f"cw_{net} {node(net)} 0 {float(farads)!r}" for net, farads in wire_capacitance(design).items())
    return design_job(folder, design, stimulus(plan, slew, vdd, thresholds), header, netlist, vdd, wires, plan.stop,
                      plan.max_step)


def design_job(folder, design, edges, header, netlist, vdd, wires, stop, max_step=MAX_STEP):
    """A transient of a design: every instance on the supplies, the wire lines given and each port of the stimulus
    driven through 1 mOhm."""
    check_node_names(design)
    ports = {cell: subckt_ports(netlist, cell) for cell in design.cells}
    sources = "\n".join(f"vin_{port} {node(port)}_source 0 {edges.waveform(port)}\n"
                        f"rin_{port} {node(port)}_source {node(port)} 1m" for port in edges.initial)
    instances = "\n".join(instance_line(design, instance, ports[instance.cell]) for instance in design.instances)
    vectors = " ".join(f"v({node(net)})" for net in design.nets)
    deck = render("design.cir", module=design.module, header=header, cells=f'.include "{Path(netlist).resolve()}"',
                  vdd=float(vdd), sources=sources, instances=instances, wires=wires, step=float(max_step),
                  stop=float(stop), max_step=float(max_step), vectors=vectors)
    return (Path(folder), deck, ["design.raw"])


def arrivals(time, clock, pins, vdd, thresholds, release=0.0):
    """Arrival of every threshold crossing of each pin after release, from the last rising clock crossing before it,
    in seconds, as ({key: {"rise": [...], "fall": [...]}}, the same of the crossings with no clock edge before
    them). Every key and edge is present, with an empty list where the pin does not cross."""
    edges = np.array(crossings(time, clock, thresholds["input_threshold_pct_rise"] / 100 * vdd, True))
    paired, unpaired = {}, {}
    for key, voltage in pins.items():
        paired[key], unpaired[key] = {"rise": [], "fall": []}, {"rise": [], "fall": []}
        for edge, rising in (("rise", True), ("fall", False)):
            level = thresholds[f"output_threshold_pct_{edge}"] / 100 * vdd
            for moment in crossings(time, voltage, level, rising, release):
                before = edges[edges < moment]
                if before.size:
                    paired[key][edge].append(moment - float(before[-1]))
                else:
                    unpaired[key][edge].append(moment)
    return paired, unpaired


@dataclasses.dataclass
class Transient:
    """Arrivals at the compared pins of one transient, keyed by (instance, pin) and edge, in seconds, with the
    crossings that no clock edge precedes. clock_slew is the table slew of the clock ramp (ns)."""
    arrivals: dict
    unpaired: dict
    plan: Schedule
    clock_slew: float
    clock_ramp: float
    wall: float
    folder: Path


def read_transient(plots, design, plan, vdd, thresholds):
    plot = plots["design.raw"][0]
    pins = {(name, pin): plot[f"v({node(design.instance(name).pins[pin])})"] for name, pin in compared_pins(design)}
    return arrivals(plot["time"], plot[f"v({node(plan.clock)})"], pins, vdd, thresholds, plan.release)


def clock_slew(kit):
    """The table slew of the clock ramp in ns, the kit's first slew index, and the kit's thresholds."""
    thresholds, slews, _ = kit_tables.kit_header(kit.folder / kits.KIT_LIBERTY)
    return slews[0], thresholds


def simulate(kit, design, folder, corner="tt", temp=25, header=None, netlist=None, vdd=VDD, driver=None):
    """Run the transient of a design in one run folder and measure its arrivals, its ports driven by the driver
    waveform (by default a straight ramp); a failed run raises."""
    slew, thresholds = clock_slew(kit)
    thresholds = waveform.Thresholds(thresholds, driver or waveform.STRAIGHT)
    netlist = Path(netlist or kit.folder / kits.KIT_CELLS)
    if not netlist.is_file():
        raise DesignError(f"cell netlist {netlist} does not exist")
    plan = schedule(design)
    try:
        job = transient_job(folder, design, plan, kits.model_header(kit, corner, temp, header), netlist, slew, vdd,
                            thresholds)
    except BenchError as error:
        raise DesignError(str(error)) from None
    wall, _, plots = runner.timed(kit, job)
    paired, unpaired = read_transient(plots, design, plan, vdd, thresholds)
    return Transient(paired, unpaired, plan, slew, ramp_time(slew, thresholds, True), wall, Path(folder))
