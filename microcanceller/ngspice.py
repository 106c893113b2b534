"""Runs ngspice in batch on a deck in its own folder, with the IHP SG13G2 models."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"

CORNERS = {
    "tt": dict(process="tt", res="typ", cap="typ", vdd=1.2, temp=27, vddh=3.3),
    "ss_cold": dict(process="ss", res="wcs", cap="wcs", vdd=1.08, temp=-40, vddh=3.0),
    "ss_hot": dict(process="ss", res="wcs", cap="wcs", vdd=1.08, temp=125, vddh=3.0),
    "ff_cold": dict(process="ff", res="bcs", cap="bcs", vdd=1.32, temp=-40, vddh=3.6),
}

# crossings that the ranges of the specification allow, run outside the sign-off
CROSSED = {
    "ss_bcs": dict(process="ss", res="bcs", cap="bcs", vdd=1.08, temp=27, vddh=3.0),
    "ff_wcs": dict(process="ff", res="wcs", cap="wcs", vdd=1.32, temp=27, vddh=3.6),
    "ff_hot_low": dict(process="ff", res="typ", cap="typ", vdd=1.08, temp=125, vddh=3.0),
    "ss_cold_high": dict(process="ss", res="wcs", cap="wcs", vdd=1.08, temp=-40, vddh=3.6),
}
CORNERS.update(CROSSED)

# ngspice prints these on a run that must not be trusted
FAILURES = re.compile(
    r"(?im)^.*(error|timestep too small|singular matrix|simulation interrupted|"
    r"no such vector|could not find|unknown subckt|doAnalyses|aborted).*$")


class SimulationError(RuntimeError):
    pass


def header(corner="tt", seed=None):
    """Model and corner lines: signoff's header when a bench runs under it, else our own, with
    the kit's mismatch models and a fixed seed when seed is given."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return f".include {given}\n"
    c = CORNERS[corner]
    end = "" if seed is None else "_mismatch"
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['process']}{end}",
        f".lib {MODELS}/cornerMOShv.lib mos_{c['process']}{end}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}{end}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}{end}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']} vddh={c['vddh']}",
    ]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    return "\n".join(lines) + "\n"


def corner_values():
    """Supply and temperature of the corner in force, from signoff's variables or tt."""
    if "SIGNOFF_VDD" in os.environ:
        return dict(vdd=float(os.environ["SIGNOFF_VDD"]),
                    temp=float(os.environ["SIGNOFF_TEMP"]),
                    vddh=float(os.environ["SIGNOFF_VDDH"]),
                    corner=os.environ.get("SIGNOFF_CORNER", "tt"))
    c = CORNERS["tt"]
    return dict(vdd=c["vdd"], temp=c["temp"], vddh=c["vddh"], corner="tt")


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {OSDI / name}" for name in
              ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


PROGRESS = "progress:"


def run(deck, folder, name="run", timeout=1800):
    """Write deck to folder/name.sp, run it, return the log text.

    Lines of the log that start with "progress:" (written by the search steps that the deck
    runs) go to stderr as they come. Raises SimulationError on a non-zero exit, a time-out or
    a failure line in the log.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    deadline = time.monotonic() + timeout
    shown = 0
    with open(log, "w") as sink:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=sink,
                                   stderr=subprocess.STDOUT, text=True)
        while True:
            try:
                process.wait(timeout=2)
                finished = True
            except subprocess.TimeoutExpired:
                finished = False
            shown = echo_progress(log.read_text(errors="replace"), shown)
            if finished:
                break
            if time.monotonic() > deadline:
                process.kill()
                process.wait()
                raise SimulationError(f"{path}: time-out after {timeout} s")
    text = log.read_text(errors="replace")
    bad = [m.group(0) for m in FAILURES.finditer(text)
           if "warning" not in m.group(0).lower()]
    if process.returncode != 0 or bad:
        raise SimulationError(f"{path}: exit {process.returncode}; " + "; ".join(bad[:5]))
    return text


def echo_progress(text, shown):
    """Print the progress lines of a log after the first shown; returns how many there are."""
    lines = [line for line in text.splitlines() if line.startswith(PROGRESS)]
    for line in lines[shown:]:
        print(line, file=sys.stderr, flush=True)
    return len(lines)


def read_table(path, columns):
    """Read an ngspice wrdata file: rows of numbers, columns counted from the first.

    Fails on a missing, empty or short file or one with a non-number in it.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) < columns:
            raise SimulationError(f"{path}:{number}: {len(fields)} columns, want {columns}")
        try:
            rows.append([float(f) for f in fields[:columns]])
        except ValueError as exc:
            raise SimulationError(f"{path}:{number}: not a number") from exc
    if not rows:
        raise SimulationError(f"{path}: empty")
    return rows
