"""Bench runs over corners or mismatch seeds in parallel workers, and their record in doc/."""

import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([A-Za-z_][\w.]*) = (\S+)$")

# the leaf cells as the sign-off simulates them: the drawn cells from make extracted, the rest
# as schematics
EXTRACTED = {"lnta": ROOT / "build" / "extracted" / "lnta_merged.spice",
             "canceller_core": ROOT / "build" / "extracted" / "canceller_core_merged.spice"}
SCHEMATIC = {"bias": ROOT / "spice" / "bias.sp", "levelshift": ROOT / "spice" / "levelshift.sp"}
NETLISTS = ("the extracted canceller core and LNTA (``make extracted``, the fingers of each MOS merged) "
            "with the bias and level shifters as schematics")


class RecordError(RuntimeError):
    pass


@dataclass
class Job:
    label: str
    command: list
    environment: dict = field(default_factory=dict)
    returncode: int = None
    output: str = ""
    errors: str = ""
    seconds: float = 0.0
    figures: dict = field(default_factory=dict)
    problem: str = ""


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "spice", "design", "benches", "tb",
                                "microcanceller", "layout"], cwd=ROOT, capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as exc:
        raise RecordError(f"no git commit to name: {exc}") from exc
    return head + (" with uncommitted changes" if dirty else "")


def extracted_netlist(where, extracted=None, schematic=None):
    """One file of the leaf cells for $SIGNOFF_NETLIST: the extracted cells and the schematic ones.

    A missing extraction, or one that does not hold its cell, is an error, so a record never falls
    back to the schematic.
    """
    from microcanceller import bench

    extracted = EXTRACTED if extracted is None else extracted
    schematic = SCHEMATIC if schematic is None else schematic
    parts = []
    for cell, path in [*extracted.items(), *schematic.items()]:
        path = Path(path)
        if not path.is_file():
            hint = ": run make extracted first" if cell in extracted else ""
            raise RecordError(f"no {path}{hint}")
        try:
            found = bench.subcircuits([path])
        except bench.BenchError as exc:
            raise RecordError(str(exc)) from exc
        if cell not in found:
            raise RecordError(f"{path} holds no subcircuit {cell}")
        kind = "extracted" if cell in extracted else "schematic"
        parts.append(f"* {cell}, {kind}, from {path}\n" + path.read_text().rstrip("\n") + "\n")
    target = Path(where) / "netlist.sp"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(parts))
    return target


def figures_from(text):
    """The "name = number" lines of a bench's output; a figure that is no finite number is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError as exc:
            raise RecordError(f"figure {match.group(1)} = {match.group(2)!r}") from exc
        if not math.isfinite(value):
            raise RecordError(f"figure {match.group(1)} = {match.group(2)!r}")
        found[match.group(1)] = value
    return found


def run_jobs(jobs, workers):
    """Run every job, at most workers at once, keeping its output, exit and figures.

    A job that exits non-zero or prints a garbled figure keeps its problem and stays in the list.
    """
    if workers < 1:
        raise RecordError(f"{workers} workers")
    waiting, running = list(jobs), []
    while waiting or running:
        while waiting and len(running) < workers:
            job = waiting.pop(0)
            print(f"start {job.label}", file=sys.stderr, flush=True)
            process = subprocess.Popen(job.command, cwd=ROOT, env={**os.environ, **job.environment},
                                       stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
            running.append((job, process, time.monotonic()))
        job, process, start = running.pop(0)
        job.output, job.errors = process.communicate()
        job.returncode, job.seconds = process.returncode, time.monotonic() - start
        try:
            job.figures = figures_from(job.output)
        except RecordError as exc:
            job.problem = str(exc)
        if job.returncode != 0:
            last = [line for line in job.errors.splitlines() if line.strip()]
            job.problem = f"exit {job.returncode}: {last[-1] if last else 'no message'}"
        print(f"done {job.label}: {job.problem or 'ok'} ({job.seconds:.0f} s)", file=sys.stderr, flush=True)
    return jobs


def table(header, rows):
    """An RST simple table."""
    cells = [[str(cell) for cell in row] for row in [header, *rows]]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    lines.append(rule)
    return "\n".join(lines)


def number(value, digits=2):
    return "n/a" if value is None else f"{value:.{digits}f}"
