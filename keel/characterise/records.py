import argparse
import dataclasses
import math
import pathlib
import sys

from keel.characterise.run import RECORDS

# Folders under build/ whose records make up each stage
STAGES = {"lib": ("characterise",), "study": ("taper",)}


class RecordError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Record:
    name: str
    kind: str
    points: int
    cpu_seconds: float

    @property
    def corner(self):
        return self.name.split("/")[0]

    @property
    def cell(self):
        parts = self.name.split("/")
        return parts[1] if len(parts) > 2 else ""


def read(path):
    """Every record of one jobs file. Fails on a missing file, a garbled line or an empty file."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"{path}: no job records ({error.strerror})") from None
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("\t")
        try:
            if len(fields) != 4:
                raise ValueError
            name, kind, points, cpu = fields[0], fields[1], int(fields[2]), float(fields[3])
        except ValueError:
            raise RecordError(f"{path}:{number}: garbled record {line!r}") from None
        if not name or not kind or points < 0 or not math.isfinite(cpu) or cpu < 0:
            raise RecordError(f"{path}:{number}: garbled record {line!r}")
        found.append(Record(name, kind, points, cpu))
    if not found:
        raise RecordError(f"{path}: no job records")
    return found


def stage(build, name):
    """Records of every jobs file of one stage under build/."""
    found = []
    for folder in STAGES[name]:
        files = sorted((pathlib.Path(build) / folder).rglob(RECORDS))
        if not files:
            raise RecordError(f"{pathlib.Path(build) / folder}: no {RECORDS}; run make {name} first")
        for path in files:
            found += read(path)
    return found


def totals(records, key=lambda record: ""):
    """Jobs, time points and CPU seconds by key."""
    found = {}
    for record in records:
        jobs, points, cpu = found.get(key(record), (0, 0, 0.0))
        found[key(record)] = (jobs + 1, points + record.points, cpu + record.cpu_seconds)
    return found


def ratio(old, new):
    if new <= 0:
        raise RecordError(f"a new total of {new} cannot be compared")
    return old / new


def compare(old, new, key):
    """Rows of (key, old jobs, old points, old CPU, new jobs, new points, new CPU, points ratio, CPU ratio),
    old over new, for every key of either side. A key on one side only fails."""
    before, after = totals(old, key), totals(new, key)
    missing = sorted(set(before) ^ set(after))
    if missing:
        raise RecordError(f"{', '.join(missing)}: on one side only")
    return [(name, *before[name], *after[name], ratio(before[name][1], after[name][1]),
             ratio(before[name][2], after[name][2])) for name in sorted(before)]


def table(rows, label):
    lines = [f"{label:<24} {'jobs':>5} {'points':>10} {'CPU s':>8} {'jobs':>5} {'points':>10} {'CPU s':>8} "
             f"{'points':>7} {'CPU':>6}"]
    for name, jobs, points, cpu, new_jobs, new_points, new_cpu, point_ratio, cpu_ratio in rows:
        lines.append(f"{name or 'all':<24} {jobs:>5} {points:>10} {cpu:>8.1f} {new_jobs:>5} {new_points:>10} "
                     f"{new_cpu:>8.1f} {point_ratio:>7.2f} {cpu_ratio:>6.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keel.characterise.records",
                                     description="old over new time points and ngspice CPU of make lib and make study")
    parser.add_argument("old", type=pathlib.Path, help="build folder of the old run")
    parser.add_argument("new", type=pathlib.Path, help="build folder of the new run")
    options = parser.parse_args(argv)
    for name in STAGES:
        old, new = stage(options.old, name), stage(options.new, name)
        print(f"make {name}: old (first three columns) over new (next three)")
        print(table(compare(old, new, lambda record: ""), "stage"))
        print(table(compare(old, new, lambda record: record.corner if name == "lib" else record.kind), 
                    "corner" if name == "lib" else "kind"))
        if name == "lib":
            print(table(compare(old, new, lambda record: record.cell), "cell"))
        print()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
