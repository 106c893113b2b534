"""Best canceller code for each SI phase, from the complex gains that ngspice writes."""

import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from microcanceller import measure

FREQUENCY = 2e9
BITS = 5
LEVELS = 1 << BITS
QUADRANTS = (1, 2, 3, 4)
# quadrant: (rpol, cpol)
POLARITY = {1: (0, 0), 2: (1, 0), 3: (1, 1), 4: (0, 1)}
PINS = ("r4", "r3", "r2", "r1", "r0", "c4", "c3", "c2", "c1", "c0", "rpol", "cpol")
PHASES = tuple(range(0, 360, 45))
KEEP = 3
TAP_WATTS = 1e-3
# simulated stages after the probes: the predicted best codes, then twice the best codes of
# the prediction corrected by what was simulated
STAGES = ("exact", "refine", "polish")


class SearchError(RuntimeError):
    pass


@dataclass(frozen=True, order=True)
class Code:
    quadrant: int
    r: int
    c: int

    def __post_init__(self):
        if self.quadrant not in QUADRANTS or not (0 <= self.r < LEVELS and 0 <= self.c < LEVELS):
            raise SearchError(f"no such code: Q{self.quadrant} r{self.r} c{self.c}")

    def pins(self):
        """Level of every code pin, 0 or 1."""
        levels = {f"r{bit}": (self.r >> bit) & 1 for bit in range(BITS)}
        levels.update({f"c{bit}": (self.c >> bit) & 1 for bit in range(BITS)})
        levels["rpol"], levels["cpol"] = POLARITY[self.quadrant]
        return {pin: levels[pin] for pin in PINS}

    def __str__(self):
        return f"Q{self.quadrant} r{self.r} c{self.c}"


ZERO = Code(1, 0, 0)


@dataclass(frozen=True)
class Response:
    """One code at 2 GHz: output per volt of antenna EMF, and output with 0 dBm into the primary."""
    leak: complex
    tap: complex

    def output(self, leak_emf):
        return self.leak * leak_emf + self.tap


def probe_codes():
    """Code 0 and each bit alone, in every quadrant: 44 codes."""
    codes = []
    for quadrant in QUADRANTS:
        codes.append(Code(quadrant, 0, 0))
        codes += [Code(quadrant, 1 << bit, 0) for bit in range(BITS)]
        codes += [Code(quadrant, 0, 1 << bit) for bit in range(BITS)]
    return codes


def leak_phasors(available_dbm, phases=PHASES):
    """Antenna source EMF for each SI phase, against a tap source of phase 0."""
    amplitude = measure.source_amplitude(available_dbm)
    return {phase: amplitude * complex(math.cos(math.radians(phase)), math.sin(math.radians(phase)))
            for phase in phases}


def index_code(index):
    index = int(index)
    return Code(QUADRANTS[index // (LEVELS * LEVELS)], (index // LEVELS) % LEVELS, index % LEVELS)


# prediction

def _superpose(base, r_bits, c_bits):
    levels = np.arange(LEVELS)
    mask = (levels[:, None] >> np.arange(BITS)[None, :]) & 1
    r_part = mask @ (np.asarray(r_bits) - base)
    c_part = mask @ (np.asarray(c_bits) - base)
    return base + r_part[:, None] + c_part[None, :]


def _probe_runs(probes, quadrant):
    runs = [probes[Code(quadrant, 0, 0)]]
    runs += [probes[Code(quadrant, 1 << bit, 0)] for bit in range(BITS)]
    runs += [probes[Code(quadrant, 0, 1 << bit)] for bit in range(BITS)]
    if any(run.leak == 0 for run in runs):
        raise SearchError(f"Q{quadrant}: a probe run has no leak gain")
    return runs


def predict(probes, loading=None):
    """Predicted (leak, tap) gains of every code, indexed [quadrant - 1, r, c].

    The canceller loads inj, so the gains themselves do not add: a bit that adds 15 % of full
    scale also lowers the leak and every other bit by a few per cent. We superpose instead
    the ratio tap/leak (the canceller's Norton current against the leak's) and 1/leak (the
    admittance at inj), which are linear in the rungs, and map them back. loading maps a
    quadrant to (dr, dc), the load that each unit of R and C puts on the summing node; the
    ratio is then a superposed numerator over 1 + dr r + dc c, and 0 gives plain superposition.
    """
    missing = [code for code in probe_codes() if code not in probes]
    if missing:
        raise SearchError(f"no probe result for {', '.join(map(str, missing[:4]))}")
    weights = np.array([1 << bit for bit in range(BITS)])
    levels = np.arange(LEVELS)
    leak = np.empty((len(QUADRANTS), LEVELS, LEVELS), dtype=complex)
    tap = np.empty_like(leak)
    for index, quadrant in enumerate(QUADRANTS):
        runs = _probe_runs(probes, quadrant)
        load_r, load_c = (loading or {}).get(quadrant, (0.0, 0.0))
        ratio = np.array([run.tap / run.leak for run in runs])
        inverse = np.array([runs[0].leak / run.leak for run in runs])
        numerator = _superpose(ratio[0], ratio[1:1 + BITS] * (1 + load_r * weights),
                               ratio[1 + BITS:] * (1 + load_c * weights))
        ratios = numerator / (1 + load_r * levels[:, None] + load_c * levels[None, :])
        loads = _superpose(inverse[0], inverse[1:1 + BITS], inverse[1 + BITS:])
        leak[index] = runs[0].leak / loads
        tap[index] = ratios * leak[index]
    return leak, tap


def fit_loading(probes, exact):
    """Summing-node load (dr, dc) of each quadrant, fitted to the simulated codes of several bits.

    With r_k the ratio of bit k alone and w_k its weight, a code obeys
    dr (ratio r - sum r_k w_k) + dc (ratio c - sum c_k w_k) = superposed ratio - ratio,
    which is linear in the loads. A quadrant with too few codes takes the fit over all of them.
    """
    weights = [1 << bit for bit in range(BITS)]
    rows = {quadrant: ([], []) for quadrant in QUADRANTS}
    for code, response in exact.items():
        if bin(code.r).count("1") + bin(code.c).count("1") < 2 or response.leak == 0:
            continue
        runs = _probe_runs(probes, code.quadrant)
        ratio = [run.tap / run.leak for run in runs]
        actual = response.tap / response.leak
        plain, r_sum, c_sum = ratio[0], 0, 0
        for bit in range(BITS):
            if code.r >> bit & 1:
                plain += ratio[1 + bit] - ratio[0]
                r_sum += ratio[1 + bit] * weights[bit]
            if code.c >> bit & 1:
                plain += ratio[1 + BITS + bit] - ratio[0]
                c_sum += ratio[1 + BITS + bit] * weights[bit]
        rows[code.quadrant][0].append([actual * code.r - r_sum, actual * code.c - c_sum])
        rows[code.quadrant][1].append(plain - actual)

    def solve(matrix, vector):
        solution, *_ = np.linalg.lstsq(np.array(matrix, dtype=complex),
                                       np.array(vector, dtype=complex), rcond=None)
        return complex(solution[0]), complex(solution[1])

    every = ([row for matrix, _ in rows.values() for row in matrix],
             [value for _, vector in rows.values() for value in vector])
    shared = solve(*every) if len(every[1]) >= 2 else (0.0, 0.0)
    return {quadrant: solve(*rows[quadrant]) if len(rows[quadrant][1]) >= 4 else shared
            for quadrant in QUADRANTS}


def candidates(prediction, leak_emf, keep=KEEP, skip=()):
    """The keep codes of smallest predicted residual for one leak EMF, best first."""
    leak, tap = prediction
    residual = np.abs(leak * leak_emf + tap).ravel()
    order = np.argsort(residual, kind="stable")
    found = []
    for index in order:
        code = index_code(index)
        if code not in skip:
            found.append(code)
            if len(found) == keep:
                break
    return found


def corrected(prediction, exact, code):
    """The prediction scaled so that it meets the simulated result at code.

    The error of superposition comes from the loading at the summing nodes, which changes
    slowly with the code, so near code a complex scale factor on each gain removes most of it.
    """
    leak, tap = prediction
    position = (code.quadrant - 1, code.r, code.c)
    if leak[position] == 0 or tap[position] == 0:
        raise SearchError(f"no predicted gain at {code}")
    return (leak * (exact[code].leak / leak[position]),
            tap * (exact[code].tap / tap[position]))


def best(exact, leak_emf):
    """(code, residual) with the smallest simulated residual; ties go to the lowest code."""
    if not exact:
        raise SearchError("no simulated codes")
    found = None
    for code in sorted(exact):
        residual = abs(exact[code].output(leak_emf))
        if not math.isfinite(residual):
            raise SearchError(f"residual of {code} is {residual}")
        if found is None or residual < found[1]:
            found = (code, residual)
    return found


def plan_exact(prediction, leaks, keep=KEEP):
    """Predicted best codes for each leak level and SI phase. leaks maps a name to {phase: EMF}."""
    return {name: {phase: candidates(prediction, emf, keep) for phase, emf in phasors.items()}
            for name, phasors in leaks.items()}


def plan_refine(probes, exact, leaks, keep=KEEP):
    """Best codes not yet simulated, from the prediction with the fitted summing-node load and
    scaled at the best simulated code, for each leak level and phase."""
    prediction = predict(probes, fit_loading(probes, exact))
    chosen = {}
    for name, phasors in leaks.items():
        chosen[name] = {}
        for phase, emf in phasors.items():
            anchor, _ = best(exact, emf)
            chosen[name][phase] = candidates(corrected(prediction, exact, anchor), emf, keep,
                                             skip=exact)
    return chosen


def choose(exact, phasors, reference):
    """Per SI phase: the best simulated code, its residual, the code-0 output and cancellation."""
    table = {}
    for phase, emf in phasors.items():
        code, residual = best(exact, emf)
        zero = abs(reference.output(emf))
        table[phase] = dict(code=code, residual=residual, reference=zero,
                            cancellation_db=measure.cancellation_db(zero, residual))
    return table


def full_scale_dbm(response):
    """Available leak power that this code cancels exactly, in dBm."""
    if response.leak == 0:
        raise SearchError("no leak gain")
    emf = abs(response.tap / response.leak)
    return measure.dbm(emf * emf / (8 * 50.0))


# files

PORTS = [f"z_{row}_{column}" for row in (1, 2, 3) for column in (1, 2, 3)]
SOURCE_OHMS = 50.0


def solve_ports(impedance):
    """(leak gain, tap gain per volt of EMF, primary power per volt squared) of a 3-port.

    impedance is the Z matrix of the antenna port, the primary and the LNTA output. The
    antenna and the tap are 50 ohm sources and the output is left open, as on the bench.
    """
    z = np.asarray(impedance, dtype=complex).reshape(3, 3)
    loaded = z[:2, :2] + SOURCE_OHMS * np.eye(2)
    try:
        currents = np.linalg.solve(loaded, np.eye(2))
    except np.linalg.LinAlgError as exc:
        raise SearchError("port impedances are singular") from exc
    output = z[2, :2] @ currents
    tap_current = currents[1, 1]
    tap_voltage = 1.0 - SOURCE_OHMS * tap_current
    power = 0.5 * (tap_voltage * np.conj(tap_current)).real
    return complex(output[0]), complex(output[1]), float(power)


def _ports(path):
    table = measure.read_vectors(path, PORTS, complex_values=True)
    if table["scale"].size != 1 or abs(table["scale"][0] - FREQUENCY) > 1.0:
        raise SearchError(f"{path}: not one point at 2 GHz")
    leak, tap, power = solve_ports([table[name][0] for name in PORTS])
    if not power > 0:
        raise SearchError(f"{path}: primary takes {power} W")
    return leak, tap, power


def read_response(folder, stage, index):
    """Response of one run from its port impedances at 2 GHz, the tap at 0 dBm delivered."""
    leak, tap, power = _ports(Path(folder) / f"{stage}_z_{index}.txt")
    return Response(leak=leak, tap=tap * math.sqrt(TAP_WATTS / power))


def tap_emf(folder, stage, index):
    """Tap source EMF that delivers 0 dBm into the primary at the code of this run."""
    _, _, power = _ports(Path(folder) / f"{stage}_z_{index}.txt")
    return math.sqrt(TAP_WATTS / power)


def read_responses(folder, stage, codes):
    return {code: read_response(folder, stage, index) for index, code in enumerate(codes)}


def write_raw(path, columns):
    """Columns of numbers as an ASCII raw file that a deck can load, with an index scale."""
    lengths = {len(values) for values in columns.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise SearchError(f"raw file columns of lengths {sorted(lengths)}")
    count = lengths.pop()
    names = ["index", *columns]
    lines = ["Title: plan", "Date: none", "Plotname: plan", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    lines += [f"\t{number}\t{name}\tnotype" for number, name in enumerate(names)]
    lines.append("Values:")
    for index in range(count):
        lines.append(f" {index}\t{index}")
        lines += [f"\t{float(columns[name][index]):.12g}" for name in names[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def write_plan(path, codes, extra=None):
    """Codes as an ASCII raw file that the deck loads and walks, one point a run.

    extra maps a column name to one number for each code.
    """
    if not codes:
        raise SearchError("empty plan")
    columns = {pin: [code.pins()[pin] for code in codes] for pin in PINS}
    for name, values in (extra or {}).items():
        if len(values) != len(codes):
            raise SearchError(f"plan column {name}: {len(values)} values for {len(codes)} codes")
        columns[name] = list(values)
    write_raw(path, columns)


def code_list(codes):
    return [[code.quadrant, code.r, code.c] for code in codes]


def codes_from(rows):
    return [Code(*row) for row in rows]


# the search in its run folder

class Folder:
    """search.json (settings), plans and results of one search run."""

    def __init__(self, path):
        self.path = Path(path)
        self.settings = json.loads((self.path / "search.json").read_text())
        self.leaks = {name: leak_phasors(level) for name, level in self.settings["leaks"].items()}

    def plan_codes(self, stage):
        if stage == "probe":
            return probe_codes()
        record = self.path / f"{stage}.json"
        if not record.is_file():
            raise SearchError(f"{record}: missing")
        return codes_from(json.loads(record.read_text())["codes"])

    def simulated(self, stages):
        """Every simulated code of the stages: probe runs are exact runs too."""
        found = {}
        for stage in stages:
            found.update(read_responses(self.path, stage, self.plan_codes(stage)))
        return found

    def write_stage(self, stage, chosen, extra=()):
        union = sorted({code for byphase in chosen.values() for codes in byphase.values()
                        for code in codes})
        union += [code for code in extra if code not in union]
        if not union:
            raise SearchError(f"{stage}: no codes to simulate")
        write_plan(self.path / f"{stage}.raw", union)
        record = {"codes": code_list(union),
                  "candidates": {name: {str(phase): code_list(codes) for phase, codes in byphase.items()}
                                 for name, byphase in chosen.items()}}
        (self.path / f"{stage}.json").write_text(json.dumps(record, indent=1))


def after_probe(path):
    folder = Folder(path)
    prediction = predict(folder.simulated(["probe"]))
    extra = codes_from(folder.settings.get("extra", []))
    folder.write_stage("exact", plan_exact(prediction, folder.leaks), extra)


def refine_step(stage, done):
    def step(path):
        folder = Folder(path)
        probes = folder.simulated(["probe"])
        exact = folder.simulated(["probe", *done])
        folder.write_stage(stage, plan_refine(probes, exact, folder.leaks))
    return step


after_exact = refine_step("refine", ["exact"])
after_refine = refine_step("polish", ["exact", "refine"])


def worst_phase(table):
    """SI phase of the least cancellation in a table from choose; a tie goes to the lowest phase."""
    if not table:
        raise SearchError("no SI phases")
    for phase, row in table.items():
        if not math.isfinite(row["cancellation_db"]):
            raise SearchError(f"cancellation at {phase} degrees is {row['cancellation_db']}")
    return min(sorted(table), key=lambda phase: table[phase]["cancellation_db"])


def after_polish(path):
    """The transient runs that follow in the same deck: code 0 and the chosen code at each asked
    SI phase ("worst" for the phase that the search cancels least), with the tap EMF that
    delivers 0 dBm at each code."""
    folder = Folder(path)
    asked = folder.settings.get("chosen")
    if not asked:
        return
    found = result(path)
    table = found["tables"][asked["leak"]]
    phases = []
    for phase in asked["phases"]:
        phase = worst_phase(table) if phase == "worst" else phase
        if phase not in phases:
            phases.append(phase)
    runs = []
    for phase in phases:
        runs += [(phase, ZERO), (phase, table[phase]["code"])]
    codes = [code for _, code in runs]
    emfs = [found["tap_emf"][code] for code in codes]
    write_plan(folder.path / "chosen.raw", codes, {"tap": emfs, "phase": [phase for phase, _ in runs]})
    record = {"codes": code_list(codes), "tap": emfs, "phases": [phase for phase, _ in runs],
              "asked": asked["phases"], "resolved": phases}
    (folder.path / "chosen.json").write_text(json.dumps(record))


def result(path):
    """A finished search: every simulated code and the choice for each leak level."""
    folder = Folder(path)
    stages = ["probe", *STAGES]
    exact = folder.simulated(stages)
    emfs = {}
    for stage in stages:
        for index, code in enumerate(folder.plan_codes(stage)):
            emfs[code] = tap_emf(folder.path, stage, index)
    tables = {name: choose(exact, phasors, exact[ZERO]) for name, phasors in folder.leaks.items()}
    return dict(exact=exact, tables=tables, tap_emf=emfs)


STEPS = {"probe": after_probe, "exact": after_exact, "refine": after_refine, "polish": after_polish}


def main(arguments):
    if len(arguments) != 3 or arguments[0] != "after" or arguments[1] not in STEPS:
        print("error: usage: python3 -m microcanceller.search after STAGE FOLDER",
              file=sys.stderr)
        return 2
    try:
        STEPS[arguments[1]](arguments[2])
        print(progress(arguments[1], arguments[2]), flush=True)
    except (SearchError, measure.MeasureError, OSError, ValueError, KeyError) as exc:
        print(f"error: search step after {arguments[1]} failed: {exc}", file=sys.stderr)
        return 1
    return 0


def progress(stage, path):
    """One line on the search so far, for the log and the terminal."""
    folder = Folder(path)
    done = ["probe", *STAGES]
    done = done[:done.index(stage) + 1]
    count = sum(len(folder.plan_codes(name)) for name in done)
    line = f"progress: search stage {stage} done, {count} codes simulated"
    following = {"probe": "exact", "exact": "refine", "refine": "polish"}.get(stage)
    if following:
        line += f"; stage {following} next, {len(folder.plan_codes(following))} codes"
    return line


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
