import argparse
import pathlib
import sys

from keel import circuits, netlist


def cells(build, names):
    from keel import lef
    from keel.cells import GENERATORS, draw

    names = names or list(GENERATORS)
    gds = build / "gds"
    gds.mkdir(parents=True, exist_ok=True)
    for name in names:
        component = draw(name)
        component.write_gds(gds / f"{name}.gds", with_metadata=False)
        # gdsfactory refuses a second cell of one name, so the drawn cell is freed for a later draw.
        component.delete()
    netlist.write(build / "schematic", names)
    lef.write(gds, build / "lef", names)


def models(build, names, library_file):
    from keel import verilog

    names = names or [name for name, circuit in circuits.circuits().items() if circuit.kind in ("logic", "flop", "antenna")]
    verilog.write(build / "verilog", names, library_file)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keel.build")
    parser.add_argument("step", choices=["cells", "verilog"])
    parser.add_argument("names", nargs="*")
    parser.add_argument("--build", default="build", type=pathlib.Path)
    parser.add_argument("--lib", type=pathlib.Path, help="Liberty file for the specify delays (verilog step)")
    options = parser.parse_args(argv)
    if options.step == "cells":
        cells(options.build, options.names)
    elif options.step == "verilog":
        if options.lib is None:
            parser.error("the verilog step needs --lib")
        if not options.lib.is_file():
            return fail(f"{options.lib}: no such Liberty file")
        try:
            models(options.build, options.names, options.lib)
        except (ValueError, LookupError, OSError) as error:
            return fail(str(error))
    return 0


def fail(text):
    # Parse errors can run over several lines, and the report must be one.
    print(f"build: {' '.join(text.split())}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
