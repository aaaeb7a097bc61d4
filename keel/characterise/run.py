import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess
import threading

SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
FIGURES = ("d", "s", "q", "i", "v", "c")
# The output must end each window within this share of the swing from its rail.
SETTLED = 0.01
# Every run_jobs call appends one line a job to this file in its folder: name, kind, time points, CPU.
RECORDS = "jobs.tsv"
# A transient that ngspice stopped short
ABORTED = re.compile(r"simulation\(s\) aborted|timestep too small", re.IGNORECASE)
# ngspice prints this after every analysis in batch mode, a transient's count being its accepted time points.
DATA_ROWS = re.compile(r"^No\. of Data Rows\s*:\s*(\d+)\s*$", re.MULTILINE)


class JobError(Exception):
    pass


@dataclasses.dataclass
class Job:
    name: str           # CORNER/CELL/WHAT
    deck: str
    kind: str           # arc, pins, input or leakage
    cpu_seconds: float = 0.0
    points: int = 0


def environment():
    root = os.environ.get("PDK_ROOT")
    if not root or not (pathlib.Path(root) / SPICEINIT).is_file():
        raise JobError("PDK_ROOT does not hold the ihp-sg13g2 ngspice set-up, so no job can run")
    if shutil.which("ngspice") is None:
        raise JobError("ngspice is not on PATH")
    return {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}


def execute(job, folder):
    """Run one deck in its own folder; the log is kept there. Returns the log's text."""
    env = environment()
    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(pathlib.Path(env["PDK_ROOT"]) / SPICEINIT, folder / ".spiceinit")
    (folder / "job.sp").write_text(job.deck)
    with open(folder / "job.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "job.sp"], cwd=folder, env=env,
                                   stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    job.cpu_seconds = usage.ru_utime + usage.ru_stime
    text = (folder / "job.log").read_text(errors="replace")
    job.points = sum(int(rows) for rows in DATA_ROWS.findall(text))
    if process.returncode != 0:
        raise JobError(f"{job.name}: ngspice exited with {process.returncode} (see {folder / 'job.log'})")
    failed(text, job.name)
    return text


def failed(text, job_name):
    """Fails on an error line of ngspice, or on a transient that it stopped short, whose figures may
    still have been printed from the points before the stop."""
    errors = [line for line in text.splitlines() if line.lower().startswith("error") or ABORTED.search(line)]
    if errors:
        raise JobError(f"{job_name}: ngspice reported {errors[0].strip()!r} and {len(errors) - 1} more")


_RECORDS_LOCK = threading.Lock()


def record(jobs, folder):
    lines = "".join(f"{job.name}\t{job.kind}\t{job.points}\t{job.cpu_seconds:.3f}\n" for job in jobs)
    pathlib.Path(folder).mkdir(parents=True, exist_ok=True)
    with _RECORDS_LOCK, open(pathlib.Path(folder) / RECORDS, "a") as file:
        file.write(lines)


def run_jobs(jobs, folder, workers):
    """Every job in a pool of workers, each in folder/JOB_NAME. Returns the logs by job name, and appends
    the jobs' records to folder/RECORDS."""
    texts = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for job, text in pool.map(lambda job: (job, execute(job, pathlib.Path(folder) / job.name)), jobs):
            texts[job.name] = text
    record(jobs, folder)
    return texts


def number(text, job_name):
    try:
        value = float(text)
    except ValueError:
        raise JobError(f"{job_name}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise JobError(f"{job_name}: {text!r} is not finite")
    return value


def records(text, job_name, width):
    """Fields of every 'keel ...' line, each line exactly width numbers long."""
    found = []
    for line in text.splitlines():
        if not line.startswith("keel"):
            continue
        fields = line.split()[1:]
        if len(fields) != width:
            raise JobError(f"{job_name}: garbled result line {line.strip()!r} ({len(fields)} fields, {width} expected)")
        found.append([number(field, job_name) for field in fields])
    return found


def parse_arc(text, job_name, states, slews, loads, vdd):
    """Per state, per edge (r, f): a dict of figure to 2-D list over the grid, in SI units.

    Both edges also carry the point's time step as figure 't'."""
    width = 4 + 2 * len(FIGURES)
    names = FIGURES + ("t",)
    tables = [{edge: {figure: [[None] * len(loads) for _ in slews] for figure in names} for edge in "rf"}
              for _ in range(states)]
    for fields in records(text, job_name, width):
        state, i, j = (int(value) for value in fields[:3])
        if not (0 <= state < states and 0 <= i < len(slews) and 0 <= j < len(loads)):
            raise JobError(f"{job_name}: result for state {state} at ({i}, {j}) lies outside the grid")
        if fields[3] <= 0:
            raise JobError(f"{job_name}: time step {fields[3]} at ({i}, {j}) is not positive")
        for offset, edge in ((4, "r"), (4 + len(FIGURES), "f")):
            if tables[state][edge]["t"][i][j] is not None:
                raise JobError(f"{job_name}: two results for state {state} at ({i}, {j})")
            tables[state][edge]["t"][i][j] = fields[3]
            for k, figure in enumerate(FIGURES):
                tables[state][edge][figure][i][j] = fields[offset + k]
    for state in range(states):
        for edge in "rf":
            for figure in names:
                for i, row in enumerate(tables[state][edge][figure]):
                    for j, value in enumerate(row):
                        if value is None:
                            raise JobError(f"{job_name}: no result for state {state} at ({i}, {j})")
    return tables


def indexed(text, job_name, count, width, label):
    """Fields after the index of 'keel INDEX ...' lines, one line for each index from 0 to count - 1."""
    values = [None] * count
    for fields in records(text, job_name, width):
        index = int(fields[0])
        if fields[0] != index or not 0 <= index < count or values[index] is not None:
            raise JobError(f"{job_name}: unexpected {label} {fields[0]:g}")
        values[index] = tuple(fields[1:])
    if None in values:
        raise JobError(f"{job_name}: no {label} {values.index(None)}")
    return values


def parse_leakage(text, job_name, count):
    return [value for value, in indexed(text, job_name, count, 2, "leakage result for state")]


def parse_pins(text, job_name, count):
    """Held current (A), conductance (S) and susceptance (S) of each output of a pins job."""
    return indexed(text, job_name, count, 4, "result for output")


def parse_sweep(text, job_name, count):
    """Level (V) and susceptance (S) of each point of an input job, in order."""
    return indexed(text, job_name, count, 3, "result for level")
