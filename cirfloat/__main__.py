import argparse
import shlex
import sys

from .cells import PRIMITIVES, fia_caps, fia_core, fia_integrator, primitive
from .design import DesignError
from .files import replace_together, write_atomically
from .kits import KitError
from .kits import kit as lookup_kit
from .sizes import SizesError
from .sizes import load as load_sizes
from .sizes import load_integrator
from .netlist import subckt

CELLS = {
    "fia_core": lambda kit, sheet: fia_core(kit, load_sizes(sheet)),
    "fia_integrator": lambda kit, sheet: fia_integrator(kit, load_sizes(sheet), load_integrator(sheet)),
    "fia_caps": lambda kit, sheet: fia_caps(kit, load_integrator(sheet)),
    **{name: (lambda kit, sheet, name=name: primitive(name, kit)) for name in PRIMITIVES},
}


def default_sheet(kit):
    """The sheet of the kit's default spec, specs/integrator_SHORT.yaml."""
    return f"build/integrator_{kit.short}/predicted.yaml"


def _design(args):
    if args.cell not in CELLS:
        raise DesignError(f"unknown cell {args.cell!r}; known cells: {', '.join(sorted(CELLS))}")
    kit = lookup_kit(args.kit)
    return CELLS[args.cell](kit.name, args.sizes or default_sheet(kit))


INFEASIBLE = 3      # size --strict on a spec that no design meets


def sheet_folder(spec_path):
    """build/NAME/ of a spec file specs/NAME.yaml."""
    from pathlib import Path

    return Path("build") / Path(spec_path).stem


def _size(args, argv):
    from .devices import TableError
    from .sizing.checks import headline
    from .sizing.core import SizingError
    from .sizing.integrator import size
    from .sizing.plot import write_svg
    from .sizing.sheet import write
    from .spec import SpecError, load

    try:
        spec = load(args.spec)
        kit = lookup_kit(spec.kit)
        result = size(spec, args.tables, progress=lambda text: print(text, flush=True))
        path = write(result, args.out or sheet_folder(args.spec), command=f"python -m cirfloat {shlex.join(argv)}")
        write_svg(result, path.with_name("predicted.svg"))
    except (SpecError, TableError, SizingError, KitError, ValueError) as error:
        print(f"cirfloat: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"cirfloat: can't write the predicted sheet: {error}", file=sys.stderr)
        return 2
    print(f"size {kit.name}: wrote {path}; {headline(result.verdict)}")
    if args.strict and not result.verdict["feasible"]:
        print(f"cirfloat: --strict refuses {args.spec}, which is {headline(result.verdict)}", file=sys.stderr)
        return INFEASIBLE
    return 0


def _benches(args):
    from .testbenches import BenchError, read, write as write_benches

    folder = sheet_folder(args.spec)
    sheet = args.sheet or folder / "predicted.yaml"
    try:
        data = read(sheet)
        paths = write_benches(sheet, args.out or folder / "benches")
    except BenchError as error:
        print(f"cirfloat: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"cirfloat: can't write the testbenches: {error}", file=sys.stderr)
        return 2
    print(f"benches: wrote {len(paths)} decks into {paths[0].parent}")
    # The best design of an infeasible spec is still worth simulating, so its decks are written
    verdict = data.get("verdict") if isinstance(data, dict) else None
    if isinstance(verdict, dict) and verdict.get("feasible") is False:
        print(f"cirfloat: warning: the decks hold the best design of {sheet}, which is "
              f"{verdict.get('headline', 'infeasible')}", file=sys.stderr)
    return 0


COUPLING_METHOD = (
    "Written by python -m cirfloat layout from the drawn shapes and the nominal coefficients of Magic's "
    "extraction file for ihp-sg13g2: area overlap less what the layers between cover, sidewall within 2 um, "
    "and fringe spread over 1 um beyond each edge. What one unit gives between its own plates when drawn "
    "alone is taken off, once per unit.")


def _write_with_coupling(design, output, layout, lines, failed, extra=()):
    """The GDS, and the coupling report beside it."""
    from pathlib import Path

    verdict = ("Over the limit: " + ", ".join(f"{a} to {b}" for a, b in failed) + ".") if failed else \
        "Every limited pair is within its limit."
    text = "\n".join([f"# Plate coupling of {design.cell}", "", COUPLING_METHOD, "", *extra,
                      *lines, "", verdict, ""])
    replace_together([(output, lambda temporary: layout.write(str(temporary))),
                      (Path(output).with_suffix(".coupling.md"), lambda temporary: temporary.write_text(text))])
    print(text)


def _draw_array(design, output):
    from .layout.caps import draw as draw_array
    from .layout.caps import report

    drawing = draw_array(design)
    _write_with_coupling(design, output, drawing.layout, *report(drawing))


def _draw_stacked(design, output):
    """The SG13G2 core with its capacitors over the devices, wired by the router."""
    from .layout.stacked import draw as draw_core
    from .layout.stacked import report

    drawing = draw_core(design)
    routing = drawing.routing
    extra = [f"Routed on a {routing.grid[0]} x {routing.grid[1]} grid of {routing.grid[2]} metals with "
             f"{routing.ripups} rip-ups; the cell measures {drawing.area:.0f} um2.", "",
             *[f"- {pair.line()}" for pair in routing.pairs], ""]
    _write_with_coupling(design, output, drawing.layout, *report(drawing), extra=extra)


def _transfer_fit(args):
    from .transfer import TransferError, fit, ideal_gain, load

    try:
        run = load(args.file)
        result = fit(run.u, run.y, ideal_gain(run, args.ideal))
    except TransferError as error:
        print(f"cirfloat: {error}", file=sys.stderr)
        return 2
    for name in ("gain_error_pct", "leak_pct", "p", "g", "c", "condition", "dc_gain_se_db", "dc_gain_db"):
        value = getattr(result, name)
        if value is not None:
            print(f"{name} = {value:.12g}")

    # A refused dc_gain_db still exits 0. signoff drops every figure of a run whose post exits
    # non-zero, and the loop row fails anyway on the missing dc_gain_db.
    if result.reason:
        print(f"transfer: {result.reason}", file=sys.stderr)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cirfloat")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("netlist", "layout"):
        command = commands.add_parser(name)
        command.add_argument("cell")
        command.add_argument("output")
        command.add_argument("--kit", default="ihp-sg13g2")
        command.add_argument("--sizes", help="predicted sheet or sizes file (default build/integrator_KIT/predicted.yaml)")
    picture = commands.add_parser("picture")
    picture.add_argument("gds")
    picture.add_argument("output")
    picture.add_argument("--kit", default="ihp-sg13g2")
    size = commands.add_parser("size")
    size.add_argument("spec")
    size.add_argument("--out", default=None, help="folder of the predicted sheet (default build/NAME for specs/NAME.yaml)")
    size.add_argument("--strict", action="store_true",
                      help=f"exit {INFEASIBLE} when no design meets the spec (the best design is still written)")
    size.add_argument("--tables", default=None, help="folder of the device tables (default build/tables)")
    tables = commands.add_parser("tables")
    tables.add_argument("--kit", required=True)
    tables.add_argument("--out", default=None)
    check = commands.add_parser("check-layout")
    check.add_argument("cell")
    check.add_argument("--kit", default="ihp-sg13g2")
    check.add_argument("--sizes", help="predicted sheet or sizes file (default build/integrator_KIT/predicted.yaml)")
    check.add_argument("--gds", default=None, help="layout to check (default build/gds/KIT/CELL.gds)")
    benches = commands.add_parser("benches")
    benches.add_argument("spec", help="specs/NAME.yaml; the decks are written from build/NAME/predicted.yaml")
    benches.add_argument("--sheet", default=None, help="predicted sheet (default build/NAME/predicted.yaml)")
    benches.add_argument("--out", default=None, help="folder of the decks (default build/NAME/benches)")
    transfer = commands.add_parser("transfer-fit")
    transfer.add_argument("file", help="transfer.txt from the transfer bench")
    transfer.add_argument("--ideal", type=float, default=None,
                          help="ideal gain C_S/C_I; the file's own ideal line must agree with it")
    agreement = commands.add_parser("agreement", add_help=False)
    agreement.add_argument("rest", nargs=argparse.REMAINDER)
    args, rest = parser.parse_known_args(argv)
    if args.command == "agreement":
        from .agreement import main as agree
        return agree(args.rest + rest)
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(argv)
    if args.command == "size":
        return _size(args, argv)
    if args.command == "transfer-fit":
        return _transfer_fit(args)
    if args.command == "benches":
        return _benches(args)
    if args.command == "check-layout":
        from .layout.check import run
        return run(args.cell, args.kit, args.sizes, args.gds, CELLS)
    if args.command == "tables":
        from .devices import TableError, write_tables
        try:
            write_tables(args.kit, args.out, progress=lambda text: print(text, flush=True))
        except (TableError, KitError, OSError) as error:
            print(f"cirfloat: {error}", file=sys.stderr)
            return 2
        return 0
    if args.command == "picture":
        from .layout.picture import render
        try:
            render(args.gds, args.output, args.kit)
        except (OSError, RuntimeError, KitError) as error:
            print(f"cirfloat: {error}", file=sys.stderr)
            return 2
        return 0
    try:
        design = _design(args)
        if args.command == "netlist":
            text = subckt(design, generator="python -m cirfloat netlist")
            write_atomically(args.output, lambda temporary: temporary.write_text(text))
        elif design.cell == "fia_caps":
            _draw_array(design, args.output)
        elif design.cell in PRIMITIVES:
            from .layout.primitives import draw as draw_primitive
            layout = draw_primitive(design)
            write_atomically(args.output, lambda temporary: layout.write(str(temporary)))
        elif design.cell == "fia_core" and design.kit == "ihp-sg13g2":
            _draw_stacked(design, args.output)
        else:
            from .layout.floorplan import draw
            layout = draw(design).layout
            write_atomically(args.output, lambda temporary: layout.write(str(temporary)))
    except (DesignError, KitError, SizesError, ValueError, RuntimeError) as error:
        print(f"cirfloat: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
