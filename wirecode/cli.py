import argparse
import sys
from pathlib import Path

from . import cells, committed, datasheet, layout, layout_views, liberty_reader, netlist, template, text_views, views
from .bench import figures, table
from .bench.table import TableError
from .char.errors import CharFailure


def _names(requested):
    if requested:
        for name in requested:
            cells.cell(name)
        return requested
    return [c.name for c in cells.built()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wirecode", description="wirecode cell library tools")
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    commands = parser.add_subparsers(dest="command", required=True)
    views_command = commands.add_parser("views", help="rebuild the layout, LEF and Verilog views into the build folder")
    views_command.add_argument("cells", nargs="*")
    views_command.add_argument("--layout", action="store_true", help="layout and LEF only, no Verilog or datasheet")
    update_command = commands.add_parser("update", help="copy built views, Liberty and the kit table over the committed ones")
    update_command.add_argument("cells", nargs="*")
    update_command.add_argument("--layout", action="store_true", help="the .mag and LEF views only")
    commands.add_parser("row", help="write the block netlist and CDL into the build folder")
    commands.add_parser("cells", help="list the catalogue")
    commands.add_parser("kit-cells", help="list the kit counterparts that the kit bench compares")
    rows_command = commands.add_parser("kit-rows", help="write the kit bench's stretch rows for signoff")
    rows_command.add_argument("output")
    check_command = commands.add_parser("kit-check", help="compare doc/kit.csv with signoff's last run")
    check_command.add_argument("--values", default=None, help="signoff's spec/values.csv (default: under the build folder)")
    second_command = commands.add_parser("second", help="compare a latch cell's delay tables with decks of our own")
    second_command.add_argument("cells", nargs="+")
    second_command.add_argument("--extracted", default="build/extracted", help="signoff extract netlists")
    char_command = commands.add_parser("char", help="characterise cells into build/lib, one Liberty per corner")
    char_command.add_argument("cells", nargs="*")
    char_command.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    char_command.add_argument("--extracted", default="build/extracted", help="signoff extract netlists")
    char_command.add_argument("--workers", type=int, default=None, help="parallel ngspice sessions (default: cores)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "views":
            names = _names(arguments.cells)
            for name in names:
                print(f"views {name}: {layout_views.build(name, arguments.build)}")
            if not arguments.layout:
                text_views.build_text_views(arguments.build, names)
        elif arguments.command == "update":
            if arguments.layout:
                committed.update_layout(arguments.build, _names(arguments.cells))
            else:
                committed.update(arguments.build, _names(arguments.cells))
        elif arguments.command == "row":
            from . import row
            for path in row.write(arguments.build):
                print(f"row: {path}")
        elif arguments.command == "char":
            from .char import library
            for path in library.build(_names(arguments.cells), arguments.corners, arguments.build,
                                      arguments.extracted, arguments.workers):
                print(f"char: {path}")
        elif arguments.command == "second":
            from .char import second
            failed = 0
            for name in arguments.cells:
                for corner, (misses, checked) in second.compare_corners(name, arguments.build, arguments.extracted).items():
                    for line in misses:
                        print(f"second: {name} {corner}: {line}")
                    print(f"second: {name} {corner}: {checked - len(misses)} of {checked} delay tables agree")
                    failed += len(misses)
            if failed:
                return 1
        elif arguments.command == "kit-cells":
            print(" ".join(cell.kit.cell for cell in figures.paired()))
        elif arguments.command == "kit-rows":
            Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
            Path(arguments.output).write_text(figures.spec_rows())
        elif arguments.command == "kit-check":
            values = arguments.values or Path(arguments.build) / committed.VALUES
            lines = table.compare(datasheet.KIT_TABLE, values)
            for line in lines:
                print(f"kit-check: {line}")
            if lines:
                print(f"kit-check: {datasheet.KIT_TABLE.relative_to(views.ROOT)} differs from {values} in "
                      f"{len(lines)} figure(s); run 'make update' and commit it", file=sys.stderr)
                return 1
            print(f"kit-check: {datasheet.KIT_TABLE.relative_to(views.ROOT)} agrees with {values}")
        elif arguments.command == "cells":
            for c in cells.CELLS + cells.BLOCKS:
                state = "built" if c.built else "not built"
                print(f"{c.name:12} {state:10} {c.role}")
                for rule in c.rules:
                    print(f"{'':24}rule: {rule}")
    except (cells.CatalogueError, netlist.NetlistError, layout.FinishError, template.TemplateError,
            views.ViewError, liberty_reader.LibertyError, TableError, CharFailure) as error:
        print(f"wirecode: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
