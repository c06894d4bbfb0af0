"""afring command line"""

import argparse
import sys

from . import pending
from .cell import (characterise, constraint, design, kit_tables, liberty, logic, paths, ports, report, ring, sequence,
                   substitute, waveform)
from .cell.measure import BenchError
from .device import cv, extract, plot, sweep
from .spice import kit as kits, netlist, runner

DEVICES_NETLIST = "signoff/devices.spice"

# errors that end a command with its message and exit 1
ERRORS = (kits.KitError, sweep.SweepError, runner.RunError, netlist.NetlistError, extract.ExtractError,
          pending.PendingError, ring.RingError, substitute.SubstituteError, BenchError, liberty.LibertyError,
          constraint.ConstraintError, sequence.SequenceError, logic.LogicError, kit_tables.KitTableError,
          design.DesignError, paths.PathError, ports.PortError, waveform.WaveformError)


def write_rows(path, rows, replaced=None):
    """Set the rows that a stage returns in a pending list, first dropping the rows under its key prefix."""
    if replaced:
        for key in [row.key for row in pending.read(path) if row.key.startswith(replaced)]:
            pending.set_row(path, key, None)
    for key, reason in rows.items():
        pending.set_row(path, key, reason)


def listed_rows(path):
    """{key: reason} of every row of a pending list."""
    return {row.key: row.reason for row in pending.read(path)}


def run_extract(args):
    listed = listed_rows(args.listed) if args.listed else None
    status, rows = extract.command(args, listed)
    if args.pending:
        write_rows(args.pending, rows)
    return status


def run_characterise(args):
    status, rows, replaced = characterise.command(args)
    if args.pending:
        write_rows(args.pending, rows, replaced)
    return status


def run_liberty_report(args):
    status, rows = report.liberty_report_command(args, listed_rows(args.pending) if args.pending else None)
    if args.pending:
        write_rows(args.pending, rows)
    return status


def run_spef(args):
    design.write_spef(args.verilog, args.spef)
    return 0


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="afring")
    commands = parser.add_subparsers(dest="command", required=True)

    def simulating(parser_, netlist_help, netlist_default=None):
        parser_.add_argument("--kit", default="ihp-sg13g2")
        parser_.add_argument("--corner", default="tt")
        parser_.add_argument("--temp", type=float, default=25.0)
        parser_.add_argument("--workers", type=int, default=runner.default_workers())
        parser_.add_argument("--netlist", default=netlist_default, help=netlist_help)
        parser_.add_argument("--header", help="model header to include in place of the kit's corner library")
        parser_.add_argument("--runs", help="folder for the run folders (default under build/runs)")

    run = commands.add_parser("extract", help="sweep the kit's devices and extract both parameter sets")
    simulating(run, "devices netlist, one subcircuit per geometry", DEVICES_NETLIST)
    run.add_argument("--out", default="build/models", help="model files go to OUT/CORNER/DEVICE.json")
    run.add_argument("--report", help="write the markdown report here")
    run.add_argument("--pending", help="rewrite the left-out rows of this pending list")
    run.add_argument("--listed", help="print whether the left-out geometries are exactly those that this pending list names")
    run.add_argument("--cells", help="cell netlist whose transistors of the plan's seven cells name the geometries of the "
                                     "cell-region figure (default the kit's sg13g2_stdcell.spice)")

    devices = commands.add_parser("devices", help="write the devices netlist from the geometry table")
    devices.add_argument("--output", default=DEVICES_NETLIST)

    rings = commands.add_parser("ring", help="run the inverter ring and transfer with PSP and with the compact model")
    simulating(rings, "cell netlist holding sg13g2_inv_1 (default the kit's)")
    rings.add_argument("--vdd", type=float, action="append", help="supply in V, repeated (default the five of the plan)")
    rings.add_argument("--models", default="build/models", help="written sets under MODELS/CORNER")
    rings.add_argument("--osdi", default="build/osdi/katto_mos.osdi")
    rings.add_argument("--report", help="write the markdown report here")
    rings.add_argument("--timing", type=int, default=0,
                       help="only time the PSP and compact rings at the first supply, this many alternating runs each")
    rings.add_argument("--split", action="store_true",
                       help="split the period error into the parts of the current and the charges by two more rings")

    fitting = commands.add_parser("charge", help="run the C-V sweeps of the cell geometries and fit the charge model")
    fitting.add_argument("--kit", default="ihp-sg13g2")
    fitting.add_argument("--corner", default="tt")
    fitting.add_argument("--temp", type=float, default=25.0)
    fitting.add_argument("--workers", type=int, default=2)
    fitting.add_argument("--netlist", default=DEVICES_NETLIST, help="devices netlist, one subcircuit per geometry")
    fitting.add_argument("--models", default="build/models",
                         help="reads MODELS/CORNER/DEVICE.json and writes MODELS/CORNER/charge-DEVICE.json")
    fitting.add_argument("--runs", help="folder for the run folders (default build/runs/charge-CORNER)")
    fitting.add_argument("--report", help="write the markdown report here")

    characterising = commands.add_parser("characterise", help="characterise cells with PSP and the compact model and write Liberty")
    comparing = commands.add_parser("compare", help="run PSP again at every point of the compact library's arcs")
    for parser_ in (characterising, comparing):
        simulating(parser_, "cell netlist (default the kit's sg13g2_stdcell.spice)")
        parser_.add_argument("--vdd", type=float, default=1.2)
    characterising.add_argument("--cell", action="append",
                                help="cell of afring/cell/cells.toml, repeated (default sg13g2_inv_1 and sg13g2_dfrbp_1)")
    characterising.add_argument("--models", default="build/models", help="written sets under MODELS/CORNER")
    characterising.add_argument("--osdi", default="build/osdi/katto_mos.osdi")
    characterising.add_argument("--out", default="build/liberty/sample", help="folder of the libraries and bench results")
    characterising.add_argument("--pending", help="rewrite the arc rows of the compact library in this pending list")
    characterising.add_argument("--constraints", choices=("one", "full"), default="one",
                                help="constraint tables at the fast corner of the grid only (the sample) or on the kit's grid")
    characterising.add_argument("--seeds", help="committed PSP library whose constraint values seed the PSP searches of "
                                                "the sample (default liberty/sample/afring_psp_CORNER.lib)")

    checking = commands.add_parser("constraints", help="search constraint points at one grid point with both model "
                                                        "sets and fail when the keep rule leaves an arc out")
    simulating(checking, "cell netlist (default the kit's sg13g2_stdcell.spice)")
    checking.add_argument("--vdd", type=float, default=1.2)
    checking.add_argument("--cell", default="sg13g2_dfrbp_1")
    checking.add_argument("--timing-type", action="append", required=True, help="constraint timing type, repeated")
    checking.add_argument("--models", default="build/models", help="written sets under MODELS/CORNER")
    checking.add_argument("--osdi", default="build/osdi/katto_mos.osdi")
    checking.add_argument("--seeds", help="committed PSP library whose constraint values seed the PSP searches")
    checking.add_argument("--point", type=int, nargs=2, default=(0, 0), metavar=("CONSTRAINED", "RELATED"),
                          help="indices into the kit's constraint grid, -1 the last (default 0 0, the fast corner)")
    checking.add_argument("--results", help="write every compared point with its run here, as JSON")
    comparing.add_argument("--results", default="build/liberty/sample/results_tt.json")

    reporting = commands.add_parser("liberty-report", help="write the sample library report from signoff's reports")
    reporting.add_argument("--corner", default="tt")
    reporting.add_argument("--results", default="build/liberty/sample/results_tt.json")
    reporting.add_argument("--signoff", default="build/signoff", help="folder of signoff's configuration folders")
    reporting.add_argument("--report", default="reports/liberty-tt.md")
    kept = reporting.add_mutually_exclusive_group()
    kept.add_argument("--full", help="results of the full tables of 'make liberty'")
    kept.add_argument("--keep-full", help="earlier report whose full-table section is kept, when the results of "
                      "'make liberty' are not at hand")
    slow = reporting.add_mutually_exclusive_group()
    slow.add_argument("--slow", help="folder of the records of 'make constraints-slow'")
    slow.add_argument("--keep-slow", help="earlier report whose slow-slew section is kept, when the records of "
                      "'make constraints-slow' are not at hand")
    reporting.add_argument("--pending", help="with --slow, set or drop the pending row of the slow-slew misses here")

    substituting = commands.add_parser("substitute", help="replace the kit's transistors of cells with the compact model")
    substituting.add_argument("--kit", default="ihp-sg13g2")
    substituting.add_argument("--corner", default="tt")
    substituting.add_argument("--netlist", help="cell netlist (default the kit's sg13g2_stdcell.spice)")
    substituting.add_argument("--cell", action="append", required=True, help="subcircuit to substitute, repeated")
    substituting.add_argument("--models", default="build/models", help="written sets under MODELS/CORNER")
    substituting.add_argument("--output", required=True)

    drawing = commands.add_parser("plot", help="draw model against PSP and the Eq. 9 lines as PNG files")
    drawing.add_argument("--models", default="build/models")
    drawing.add_argument("--corner", default="tt")
    drawing.add_argument("--temp", type=float, default=25.0)
    drawing.add_argument("--output", default="build/plots")

    timing = commands.add_parser("paths", help="time a design's paths with OpenSTA against one PSP transient, write "
                                 "and read back its SDF, and map the counter onto each library")
    simulating(timing, "cell netlist (default the kit's sg13g2_stdcell.spice)")
    timing.add_argument("--vdd", type=float, default=1.2)
    timing.add_argument("--design", default="designs/pipeline.v")
    timing.add_argument("--spef", default="designs/pipeline.spef")
    timing.add_argument("--buffered", default="designs/pipeline_buffered.v",
                        help="the design with buffered clock and data, its SPEF beside it with the suffix .spef")
    timing.add_argument("--library", action="append", metavar="NAME=PATH",
                        help="written library, repeated (default the two sample libraries under build/liberty/sample)")
    timing.add_argument("--counter", default="designs/counter.v", help="RTL design mapped onto each library")
    timing.add_argument("--report", help="markdown report of the paths")

    parasitics = commands.add_parser("spef", help="write the lumped SPEF of a structural Verilog design")
    parasitics.add_argument("verilog")
    parasitics.add_argument("spef")

    listing = commands.add_parser("pending", help="print the pending list and refuse accuracy gates on it")
    listing.add_argument("rest", nargs=argparse.REMAINDER)

    args = parser.parse_args(argv)
    args.argv = argv
    try:
        if args.command == "pending":
            return pending.main(args.rest)
        return {"extract": run_extract, "devices": sweep.command, "plot": plot.command, "ring": ring.command,
                "charge": cv.command, "substitute": substitute.command, "characterise": run_characterise,
                "compare": characterise.compare_command, "liberty-report": run_liberty_report,
                "constraints": characterise.constraints_command, "paths": lambda args: paths.command(args)[0],
                "spef": run_spef}[args.command](args)
    except ERRORS as problem:
        print(f"afring {args.command}: {problem}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
