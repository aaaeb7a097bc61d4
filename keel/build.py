import argparse
import pathlib
import sys

from keel import circuits, netlist


def cells(build, names):
    from keel import lef, verilog
    from keel.cells import GENERATORS, draw

    names = names or list(GENERATORS)
    gds = build / "gds"
    gds.mkdir(parents=True, exist_ok=True)
    for name in names:
        component = draw(name)
        component.write_gds(gds / f"{name}.gds", with_metadata=False)
    netlist.write(build / "schematic", names)
    lef.write(gds, build / "lef", names)
    verilog.write(build / "verilog", [name for name in names if circuits.circuits()[name].kind == "logic"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keel.build")
    parser.add_argument("step", choices=["cells"])
    parser.add_argument("names", nargs="*")
    parser.add_argument("--build", default="build", type=pathlib.Path)
    options = parser.parse_args(argv)
    if options.step == "cells":
        cells(options.build, options.names)
    return 0


if __name__ == "__main__":
    sys.exit(main())
