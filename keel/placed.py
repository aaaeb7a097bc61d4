import argparse
import collections
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

from keel import config

COMPONENT = re.compile(r"^-\s+(\S+)\s+(\S+)(.*)$")
STATUS = re.compile(r"\+\s*(PLACED|FIXED|COVER|UNPLACED)\b")
CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
TOML_TYPES = {str: "string", int: "integer", float: "float", bool: "boolean", dict: "table"}

# Lists every instance with its master and placement status, one per line.
ODB_SCRIPT = """read_db {path}
foreach inst [[ord::get_db_block] getInsts] {{
  puts "keel [$inst getName] [[$inst getMaster] getName] [$inst getPlacementStatus]"
}}
"""


# OpenDB's names for the DEF placement states
ODB_STATUS = {"PLACED": "PLACED", "FIRM": "FIXED", "LOCKED": "FIXED", "COVER": "COVER"}


class PlacedError(Exception):
    pass


def from_def(text, source):
    """Instance to (master, status) from the COMPONENTS section of a DEF."""
    body = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS", text, re.MULTILINE | re.DOTALL)
    if body is None:
        raise PlacedError(f"{source}: no COMPONENTS section")
    found = {}
    for statement in body.group(2).split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        match = COMPONENT.match(statement)
        if match is None:
            raise PlacedError(f"{source}: cannot read component {statement!r}")
        status = STATUS.search(match.group(3))
        found[match.group(1)] = (match.group(2), status.group(1) if status else "UNPLACED")
    if len(found) != int(body.group(1)):
        raise PlacedError(f"{source}: COMPONENTS says {body.group(1)}, {len(found)} were read")
    return found


def from_odb(path):
    if shutil.which("openroad") is None:
        raise PlacedError("openroad is not on PATH, so the database cannot be read")
    with tempfile.TemporaryDirectory() as folder:
        script = pathlib.Path(folder) / "list.tcl"
        script.write_text(ODB_SCRIPT.format(path=pathlib.Path(path).resolve()))
        try:
            run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                                 capture_output=True, text=True, timeout=600)
        except subprocess.TimeoutExpired:
            raise PlacedError(f"{path}: openroad did not finish reading the database in 600 s") from None
        except OSError as error:
            raise PlacedError(f"{path}: openroad could not be started ({error})") from None
    lines = [line.split() for line in run.stdout.splitlines() if line.startswith("keel ")]
    if run.returncode != 0 or "[ERROR" in run.stdout + run.stderr:
        raise PlacedError(f"{path}: openroad could not read the database: {(run.stdout + run.stderr).strip()[-300:]}")
    if any(len(line) != 4 for line in lines):
        raise PlacedError(f"{path}: unexpected listing from openroad")
    return {name: (master, ODB_STATUS.get(status.upper(), "UNPLACED")) for _, name, master, status in lines}


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlacedError(f"{path}: no such file")
    if path.suffix == ".odb":
        found = from_odb(path)
    elif path.suffix == ".def":
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise PlacedError(f"{path}: cannot be read ({error.strerror or error})") from None
        found = from_def(text, path)
    else:
        raise PlacedError(f"{path}: neither a .odb nor a .def")
    if not found:
        raise PlacedError(f"{path}: holds no instance")
    return found


def cell_list(value, source):
    if not isinstance(value, list):
        raise PlacedError(f"{source}: [library] cells is a {TOML_TYPES.get(type(value), type(value).__name__)}, "
                          "not a list of cell names")
    if not value:
        raise PlacedError(f"{source}: [library] cells is empty, so there is nothing to check")
    for cell in value:
        if not isinstance(cell, str) or not CELL_NAME.fullmatch(cell):
            raise PlacedError(f"{source}: [library] cells holds {cell!r}, which is not a cell name")
    return value


def configured_cells(path):
    """The [library] cells of a configuration and the files it includes, or None if none of them sets it."""
    try:
        found = config.documents(path)
    except ValueError as error:
        raise PlacedError(str(error)) from None
    lists = []
    for source, data in found:
        library = data.get("library", {})
        if not isinstance(library, dict):
            raise PlacedError(f"{source}: library is not a table")
        if "cells" in library:
            lists.append((cell_list(library["cells"], source), source))
    for cells, source in lists[1:]:
        if cells != lists[0][0]:
            raise PlacedError(f"{source}: [library] cells differs from the one in {lists[0][1]}")
    return lists[0][0] if lists else None


def library_cells(path):
    cells = configured_cells(pathlib.Path(path))
    if cells is None:
        raise PlacedError(f"{path}: no [library] cells")
    return cells


def pending_cells(path, name):
    """Cell to reason for every row NAME:routed:uses/CELL of a pending list, the rows that let a library cell
    be missing from the block for now."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PlacedError(f"{path}: cannot be read ({error})") from None
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip() or key.count(":") < 1:
            raise PlacedError(f"{path} line {number}: {line.strip()!r} is not a key and a reason")
        owner, _, rest = key.partition(":")
        if owner in (name, "*") and rest.startswith("routed:uses/"):
            cell = rest[len("routed:uses/"):]
            if not CELL_NAME.fullmatch(cell):
                raise PlacedError(f"{path} line {number}: {cell!r} is not a cell name")
            found[cell] = reason.strip()
    return found


def check(instances, cells):
    """Count of placed instances by master, and the library cells that are not placed."""
    counts = collections.Counter(master for master, status in instances.values() if status in ("PLACED", "FIXED"))
    unplaced = sorted(name for name, (master, status) in instances.items() if status not in ("PLACED", "FIXED"))
    missing = [cell for cell in cells if counts[cell] == 0]
    return counts, missing, unplaced


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keel.placed",
                                     description="Count the placed instances of every library cell in a routed block.")
    parser.add_argument("design", help="the flow's .odb or .def")
    parser.add_argument("config", help="the signoff configuration whose [library] cells must all be placed")
    parser.add_argument("--pending", help="a pending list whose NAME:routed:uses/CELL rows name cells that are not "
                                          "in the block yet")
    options = parser.parse_args(argv)
    try:
        counts, missing, unplaced = check(read(options.design), library_cells(options.config))
        waiting = pending_cells(options.pending, pathlib.Path(options.config).stem) if options.pending else {}
    except PlacedError as error:
        print(f"placed: {error}", file=sys.stderr)
        return 1
    for master, count in sorted(counts.items()):
        print(f"{master:24} {count}")
    for name in unplaced:
        print(f"placed: instance {name} is not placed")
    failed = bool(unplaced)
    for cell in missing:
        if cell in waiting:
            print(f"placed: {cell} is not placed in {options.design}; pending: {waiting[cell]}")
        else:
            print(f"placed: {cell} is not placed in {options.design}")
            failed = True
    for cell in sorted(set(waiting) - set(missing)):
        if counts[cell]:
            print(f"placed: {cell} is placed, so its pending row routed:uses/{cell} must go")
        else:
            print(f"placed: the pending row routed:uses/{cell} names no library cell of {options.config}")
        failed = True
    print(f"placed: {sum(counts.values())} instances of {len(counts)} masters, "
          f"{len(missing)} library cells missing ({len(set(missing) & set(waiting))} pending), {len(unplaced)} unplaced")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
