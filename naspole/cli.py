"""Command line of naspole."""

import argparse
import importlib.util
import os
import sys
import time
from pathlib import Path

# The sizing and the search fill the cores with their own workers, so each runs one BLAS thread.
# This must come before numpy is first imported.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

from naspole.equations.examples_pairs import cc_ce, ce
from naspole.equations.examples_two_stage import two_stage, two_stage_zero
from naspole.equations.worked import table
from naspole.stamp import StampError, stamp


def main(argv=None):
    parser = argparse.ArgumentParser(prog="naspole", description="Sizes, draws and signs off multistage amplifiers.")
    commands = parser.add_subparsers(dest="command", required=True)
    stamp_parser = commands.add_parser("stamp", help="write the sizes file into the xschem schematics")
    stamp_parser.add_argument("block", nargs="?", default="miller_ota", help="block (default: %(default)s)")
    stamp_parser.add_argument("--sizes", help="sizes file (default: sizing/BLOCK.toml)")
    stamp_parser.add_argument("--schematics", default="xschem", help="schematic folder (default: %(default)s)")
    commands.add_parser("equations", help="print the worked examples of the notes beside their printed values")
    tables_parser = commands.add_parser("tables", help="sweep the kit's lv devices into gm/ID tables at every corner")
    tables_parser.add_argument("--jobs", type=int, default=None,
                               help="ngspice runs at once (default: the CPUs this process may use)")
    tables_parser.add_argument("--out", default="build/tables", help="table folder (default: %(default)s)")
    tables_parser.add_argument("--plot", action="store_true", help="also draw the tables into OUT/plots")
    tables_parser.add_argument("--sizes", default=None,
                               help="also sweep the finger widths and lengths of this sizing record")
    tables_parser.add_argument("--targets", default=None,
                               help="also sweep every finger width and length that this targets file's candidates can have")
    predict_parser = commands.add_parser("predict", help="predict the OTA's figures at every grid point from the tables")
    predict_parser.add_argument("--sizes", default="sizing/miller_ota.toml", help="sizing record (default: %(default)s)")
    predict_parser.add_argument("--tables", default="build/tables", help="table folder (default: %(default)s)")
    size_parser = commands.add_parser("size", help="size the OTA for its targets and write the sizing record")
    sizing_arguments(size_parser)
    size_parser.add_argument("--out", default="sizing/miller_ota.toml", help="sizing record (default: %(default)s)")
    size_parser.add_argument("--choices", default=None,
                             help="record or candidates file whose choices to size (default: the --out record)")
    size_parser.add_argument("--rank", type=int, default=1, help="the candidate of a candidates file (default: 1)")
    size_parser.add_argument("--jobs", type=int, default=None,
                             help="worker processes (default: the CPUs this process may use)")
    search_parser = commands.add_parser("search", help="search the design choices and write the best candidates")
    sizing_arguments(search_parser)
    search_parser.add_argument("--out", default="sizing/miller_ota.candidates.toml",
                               help="candidates file (default: %(default)s)")
    search_parser.add_argument("--budget", type=int, default=None,
                               help="point predictions at most, in place of the targets file's")
    search_parser.add_argument("--jobs", type=int, default=None, help="worker processes (default: every CPU we may use)")
    report_parser = commands.add_parser("report", help="print the predictions beside the figures of the last signoff run")
    report_parser.add_argument("--sizes", default="sizing/miller_ota.toml", help="sizing record (default: %(default)s)")
    report_parser.add_argument("--config", default="signoff/miller_ota.toml",
                               help="signoff configuration (default: %(default)s)")
    report_parser.add_argument("--run", default=None, help="signoff's run folder (default: build/signoff/NAME)")
    report_parser.add_argument("--pending", default=None,
                               help="fail where a miss at tt has no row naspole:report:FIGURE in this file")
    offset_parser = commands.add_parser("layout-offset",
                                        help="compare the last signoff run's offset with the schematic's, corner by corner")
    offset_parser.add_argument("--sizes", default="sizing/miller_ota.toml", help="sizing record (default: %(default)s)")
    offset_parser.add_argument("--schematic", default="tests/fixtures/schematic_offset.toml",
                               help="the schematic's offsets (default: %(default)s)")
    offset_parser.add_argument("--run", default="build/signoff/miller_ota",
                               help="signoff's run folder (default: %(default)s)")
    offset_parser.add_argument("--row", default="offset_systematic",
                               help="the row of the offset, trip_center for the comparator (default: %(default)s)")
    cace_parser = commands.add_parser("cace-compare", help="compare CACE's figures at tt with signoff's of the same bench")
    cace_parser.add_argument("--cace", default="build/cace/runs/tt", help="CACE's run folder (default: %(default)s)")
    cace_parser.add_argument("--run", default="build/signoff/miller_ota", help="signoff's run folder (default: %(default)s)")
    crossings_parser = commands.add_parser("crossings",
                                           help="run the op, loop and tran benches at every crossing of the corner table")
    crossings_parser.add_argument("--table", default="signoff/crossings.toml", help="crossing table (default: %(default)s)")
    crossings_parser.add_argument("--config", default="signoff/miller_ota.toml",
                                  help="signoff configuration to include (default: %(default)s)")
    crossings_parser.add_argument("--out", default="build/crossings",
                                  help="folder of the written configuration, the run and table.md (default: %(default)s)")
    crossings_parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once (default: %(default)s)")
    crossings_parser.add_argument("--no-sim", action="store_true", help="judge the last run again without running signoff")
    arguments = parser.parse_args(argv)

    if arguments.command == "crossings":
        return crossings(arguments)

    if arguments.command == "report":
        return report(arguments)

    if arguments.command == "cace-compare":
        return cace_compare(arguments)

    if arguments.command == "layout-offset":
        return layout_offset(arguments)

    if arguments.command == "predict":
        return predict(arguments)

    if arguments.command == "size":
        return size(arguments)
    if arguments.command == "search":
        return search(arguments)

    if arguments.command == "equations":
        examples = [two_stage(), two_stage_zero(), cc_ce(), ce()]
        print("\n\n".join(table(example) for example in examples))
        return 0

    if arguments.command == "tables":
        return tables(arguments)

    if arguments.command == "stamp":
        try:
            changed = stamp(arguments.sizes or f"sizing/{arguments.block}.toml", arguments.schematics, arguments.block)
        except StampError as error:
            print(f"naspole stamp: error: {error}", file=sys.stderr)
            return 1
        if changed:
            for path in changed:
                print(f"stamped {path}")
        else:
            print("schematics already carry the sizes")
    return 0


def predict(arguments) -> int:
    from naspole.predict import PredictError, predict as run, report

    started = time.monotonic()
    try:
        results = run(Path(arguments.sizes), Path(arguments.tables))
        text = report(results)
    except PredictError as error:
        print(f"naspole predict: error: {error}", file=sys.stderr)
        return 1
    print(text)
    print(f"\n{len(results)} grid points in {time.monotonic() - started:.1f} s")
    return 0


def report(arguments) -> int:
    from naspole.report import ReportError, pending_problems, read_configuration
    from naspole.report import report as compare

    try:
        config = Path(arguments.config)
        if arguments.run is None:
            name = read_configuration(config, Path(".")).name
            folder = Path("build/signoff") / name
        else:
            folder = Path(arguments.run)
        text, misses = compare(Path(arguments.sizes), config, folder)
        problems = pending_problems(misses, Path(arguments.pending)) if arguments.pending else []
    except ReportError as error:
        print(f"naspole report: error: {error}", file=sys.stderr)
        return 1
    print(text)
    for problem in problems:
        print(f"naspole report: error: {problem}", file=sys.stderr)
    return 1 if problems else 0


def cace_compare(arguments) -> int:
    from naspole.cace_compare import LIMIT, CompareError, compare, run_folder

    try:
        lines, parted = compare(run_folder(Path(arguments.cace)), Path(arguments.run))
    except CompareError as error:
        print(f"naspole cace-compare: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for name in parted:
        print(f"naspole cace-compare: error: {name} parts from signoff's by more than {LIMIT:.0%}", file=sys.stderr)
    return 1 if parted else 0


def layout_offset(arguments) -> int:
    from naspole.layout_offset import LayoutOffsetError, check

    try:
        text, held = check(Path(arguments.schematic), Path(arguments.sizes), Path(arguments.run) / "spec" / "values.csv",
                           arguments.row)
    except LayoutOffsetError as error:
        print(f"naspole layout-offset: error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0 if held else 1


def crossings(arguments) -> int:
    from naspole.crossings import CrossingError, binding_misses, study

    if arguments.jobs < 1:
        print("naspole crossings: error: --jobs needs at least 1", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    try:
        text, judged, timing = study(Path(arguments.table), Path(arguments.config), out, arguments.jobs,
                                     not arguments.no_sim)
    except CrossingError as error:
        print(f"naspole crossings: error: {error}", file=sys.stderr)
        return 1
    print(text)
    if timing:
        print(timing)
    print(f"every crossing's figures are in {out / 'table.md'}")
    return 1 if binding_misses(judged) else 0


def sizing_arguments(parser) -> None:
    """The targets, limits and tables that `naspole size` and `naspole search` read."""
    parser.add_argument("--targets", default="sizing/miller_ota.targets.toml",
                        help="targets and search settings (default: %(default)s)")
    parser.add_argument("--limits", default="signoff/miller_ota.limits.toml",
                        help="limits file of the specification (default: %(default)s)")
    parser.add_argument("--tables", default="build/tables", help="table folder (default: %(default)s)")


def size(arguments) -> int:
    from naspole.predict import PredictError
    from naspole.size import SizeError, chosen, size_record, write

    if arguments.jobs is not None and arguments.jobs < 1:
        print("naspole size: error: --jobs needs at least 1", file=sys.stderr)
        return 1
    started = time.monotonic()
    choices = Path(arguments.choices or arguments.out)
    try:
        outcome, targets, factor = size_record(Path(arguments.targets), Path(arguments.limits), Path(arguments.tables),
                                               choices, arguments.jobs, arguments.rank)
        write(outcome, Path(arguments.out))
    except (SizeError, PredictError) as error:
        print(f"naspole size: error: {error}", file=sys.stderr)
        return 1
    print(f"sized {outcome.choice.describe()}")
    print(f"from {choices}, written to {arguments.out}")
    print("\n".join(chosen(outcome, targets, factor)))
    print(f"in {time.monotonic() - started:.1f} s")
    return 0


def search(arguments) -> int:
    from naspole.predict import PredictError
    from naspole.search import run
    from naspole.size import SizeError

    if arguments.jobs is not None and arguments.jobs < 1:
        print("naspole search: error: --jobs needs at least 1", file=sys.stderr)
        return 1
    try:
        return run(Path(arguments.targets), Path(arguments.limits), Path(arguments.tables), Path(arguments.out),
                   arguments.jobs, arguments.budget)
    except (SizeError, PredictError) as error:
        print(f"naspole search: error: {error}", file=sys.stderr)
        return 1


def tables(arguments) -> int:
    from naspole.devices.passives import RPPD_WIDTHS
    from naspole.devices.passives import build as build_passives
    from naspole.devices.sweep import LENGTHS, WIDTH_UM, SweepError, build
    from naspole.predict import PredictError, read_record, sweep_needs
    from naspole.size import SizeError, needs as size_needs

    if arguments.jobs is not None and arguments.jobs < 1:
        print("naspole tables: error: --jobs needs at least 1", file=sys.stderr)
        return 1
    # The plots come from another module, so we look for it before the sweep.
    if arguments.plot and importlib.util.find_spec("naspole.devices.plots") is None:
        print("naspole tables: error: --plot needs naspole.devices.plots, which is missing", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    if arguments.sizes is not None and arguments.targets is not None:
        print("naspole tables: error: give --sizes or --targets, not both", file=sys.stderr)
        return 1
    try:
        if arguments.sizes is not None:
            needs = sweep_needs(read_record(Path(arguments.sizes)))
        elif arguments.targets is not None:
            needs = size_needs(Path(arguments.targets))
        else:
            needs = None
        if needs is None:
            widths, lengths, resistors = None, LENGTHS, RPPD_WIDTHS
        else:
            widths = {device: tuple(sorted({WIDTH_UM, *values})) for device, values in needs.widths.items()}
            lengths = tuple(sorted({*LENGTHS, *needs.lengths}))
            resistors = tuple(sorted({*RPPD_WIDTHS, *needs.resistor_widths}))
        written = build(out, lengths=lengths, widths=widths, jobs=arguments.jobs)
        written.append(build_passives(out, rppd_widths=resistors, jobs=arguments.jobs))
    except (SweepError, PredictError, SizeError) as error:
        print(f"naspole tables: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {len(written)} tables into {out}")
    if arguments.plot:
        from naspole.devices.plots import write_plots

        write_plots(out, out / "plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
