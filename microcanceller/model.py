"""Network model of the microcanceller: the tap transformer, the canceller core at any code and
the LNTA, solved by nodal analysis at each frequency.

The core enters as its nodal admittance at the nets where its branches meet (each rung or plate
in series with its steering switch, the polarity switches, Cdc, Cout, the dump and the sum-node
capacitance), the LNTA as its two-port admittance between rf_in and inj, its gain to out and its
noise parameters at inj, all from block runs at the corner (core_block, lnta_block).
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from microcanceller import core_block, measure, search

SOURCE_OHMS = 50.0
TAP_WATTS = search.TAP_WATTS
CARRIER = search.FREQUENCY
# windings: primary from pri to ground, the halves from sec_p to ct and from ct to sec_n
WINDINGS = (("pri", None), ("sec_p", "ct"), ("ct", "sec_n"))
NODES = ("rf_in", "pri", "ct") + core_block.NODES
FREQUENCY_MATCH = 1.0


class ModelError(ValueError):
    pass


# transformer

@dataclass(frozen=True)
class Transformer:
    """Three coupled windings (primary, sec_p half, sec_n half) with series loss and a centre-tap
    inductor: inductance (H), resistance (ohm) and coupling by winding pair."""
    inductance: tuple
    resistance: tuple
    coupling: tuple
    centre_tap: float

    def impedance(self, frequency):
        """Winding impedance matrix R + j w M, M_ij = k_ij sqrt(L_i L_j)."""
        inductance = np.array(self.inductance)
        coupling = np.array(self.coupling)
        mutual = coupling * np.sqrt(np.outer(inductance, inductance))
        return np.diag(self.resistance) + 2j * math.pi * frequency * mutual


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ModelError(f"not a number: {text!r}")
    return float(match.group(1)) * _SCALE.get(match.group(2), 1.0)


def read_transformer(path):
    """The transformer subcircuit of tb/transformer.sp: Rp, Lp, Rsp, Lsp, Lsn, Rsn, Lct and the
    couplings Kps, Kpn, Kss, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    values, inside = {}, False
    for raw in path.read_text().splitlines():
        fields = raw.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt" and fields[1].lower() == "transformer":
            inside = True
        elif head == ".ends":
            inside = False
        elif inside:
            if head in values:
                raise ModelError(f"{path}: {fields[0]} twice")
            values[head] = fields
    wanted = ("rp", "lp", "rsp", "lsp", "lsn", "rsn", "lct", "kps", "kpn", "kss")
    missing = [name for name in wanted if name not in values]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    number = {name: spice_number(values[name][-1]) for name in wanted}
    for name, pair in (("kps", ("lp", "lsp")), ("kpn", ("lp", "lsn")), ("kss", ("lsp", "lsn"))):
        if sorted(field.lower() for field in values[name][1:3]) != sorted(pair):
            raise ModelError(f"{path}: {name} couples {values[name][1:3]}, want {pair}")
    # the halves as drawn: Rsp from sec_p, Lsp to ct, Lsn from ct, Rsn to sec_n
    if [field.lower() for field in values["lsp"][1:3]][1] != "ct" or values["lsn"][1].lower() != "ct":
        raise ModelError(f"{path}: halves not joined at ct as the model takes them")
    coupling = np.eye(3)
    coupling[0, 1] = coupling[1, 0] = number["kps"]
    coupling[0, 2] = coupling[2, 0] = number["kpn"]
    coupling[1, 2] = coupling[2, 1] = number["kss"]
    if np.any(np.abs(coupling) > 1):
        raise ModelError(f"{path}: coupling above 1")
    return Transformer(inductance=(number["lp"], number["lsp"], number["lsn"]),
                       resistance=(number["rp"], number["rsp"], number["rsn"]),
                       coupling=tuple(map(tuple, coupling)), centre_tap=number["lct"])


# the model

def _index(frequencies, frequency, label):
    found = np.flatnonzero(np.abs(np.asarray(frequencies) - frequency) <= FREQUENCY_MATCH)
    if found.size != 1:
        raise ModelError(f"{label} has no point at {frequency / 1e9:.6g} GHz")
    return int(found[0])


def pin_matrix(codes):
    """Level of every code pin (0 or 1), one row a code, in the order of search.PINS."""
    return np.array([[code.pins()[pin] for pin in search.PINS] for code in codes], dtype=float)


class Model:
    """transformer: Transformer; core: dict of core_block.run; lnta: dict of lnta_block.read."""

    def __init__(self, transformer, core, lnta):
        if list(core["nodes"]) != list(core_block.NODES):
            raise ModelError(f"core nodes {core['nodes']}, want {core_block.NODES}")
        if set(core["delta"]) != set(search.PINS):
            raise ModelError(f"core stamps of {sorted(core['delta'])}, want every pin")
        self.transformer = transformer
        self.core = core
        self.lnta = lnta
        self.temperature = None

    # assembly

    def core_admittance(self, codes, frequency):
        """(C, N, N): the core at code 0 in Q1 plus the stamp of every pin that each code sets."""
        index = _index(self.core["frequencies"], frequency, "core")
        stamps = np.stack([self.core["delta"][pin][index] for pin in search.PINS])
        return self.core["base"][index][None] + np.einsum("cp,pij->cij", pin_matrix(codes), stamps)

    def system(self, codes, frequency, lnta=True, sources=True):
        """(C, M, M) modified nodal matrix: node voltages of NODES, then the winding currents."""
        core = self.core_admittance(codes, frequency)
        count, size = len(NODES), len(NODES) + len(WINDINGS)
        matrix = np.zeros((len(codes), size, size), dtype=complex)
        place = np.array([NODES.index(node) for node in core_block.NODES])
        matrix[:, place[:, None], place[None, :]] = core
        rf_in, inj, pri, ct = (NODES.index(node) for node in ("rf_in", "inj", "pri", "ct"))
        if lnta:
            point = _index(self.lnta["admittance"]["frequencies"], frequency, "LNTA")
            two_port = self.lnta["admittance"]["y"][point]
            for row, a in enumerate((rf_in, inj)):
                for column, b in enumerate((rf_in, inj)):
                    matrix[:, a, b] += two_port[row, column]
        if sources:
            matrix[:, rf_in, rf_in] += 1 / SOURCE_OHMS
            matrix[:, pri, pri] += 1 / SOURCE_OHMS
        matrix[:, ct, ct] += 1 / (2j * math.pi * frequency * self.transformer.centre_tap)
        for winding, (start, end) in enumerate(WINDINGS):
            column = count + winding
            for node, sign in ((start, 1.0), (end, -1.0)):
                if node is not None:
                    matrix[:, NODES.index(node), column] += sign
                    matrix[:, column, NODES.index(node)] += sign
        matrix[:, count:, count:] -= self.transformer.impedance(frequency)
        return matrix

    def solve(self, codes, frequency, excitations, **options):
        """Node voltages (C, len(NODES), E) for Norton currents excitations {node: amps}, a
        list with one mapping a column."""
        matrix = self.system(codes, frequency, **options)
        right = np.zeros((len(codes), matrix.shape[1], len(excitations)), dtype=complex)
        for column, currents in enumerate(excitations):
            for node, amps in currents.items():
                right[:, NODES.index(node), column] = amps
        try:
            solution = np.linalg.solve(matrix, right)
        except np.linalg.LinAlgError as exc:
            raise ModelError("network is singular") from exc
        return solution[:, :len(NODES), :]

    def output(self, voltages, frequency):
        """v(out) from v(rf_in) and v(inj) through the LNTA's gain."""
        point = _index(self.lnta["admittance"]["frequencies"], frequency, "LNTA")
        gain = self.lnta["admittance"]["out"][point]
        return gain[0] * voltages[:, NODES.index("rf_in")] + gain[1] * voltages[:, NODES.index("inj")]

    # responses

    def responses(self, codes, frequency=CARRIER, tap_emf=None):
        """(leak, tap, emf): output per volt of antenna EMF, output for the tap EMF, and that EMF.

        The tap EMF is the one that delivers 0 dBm into the primary at each code, unless given.
        """
        voltages = self.solve(codes, frequency, [{"rf_in": 1 / SOURCE_OHMS}, {"pri": 1 / SOURCE_OHMS}])
        out = self.output(voltages, frequency)
        primary = voltages[:, NODES.index("pri"), 1]
        power = 0.5 * (primary * np.conj((1 - primary) / SOURCE_OHMS)).real
        if np.any(power <= 0):
            raise ModelError("the primary takes no power")
        emf = np.sqrt(TAP_WATTS / power) if tap_emf is None else np.asarray(tap_emf, dtype=float)
        return out[:, 0], out[:, 1] * emf, emf

    def gain(self, codes, frequency=CARRIER):
        """Antenna EMF that each code cancels exactly, per 0 dBm delivered at the tap, as a
        complex number (the search's full scale is its magnitude)."""
        leak, tap, _ = self.responses(codes, frequency)
        return -tap / leak

    # cancellation

    def best_codes(self, phases, leak_dbm, codes=None):
        """Per SI phase: (code, cancellation in dB against code 0) of the best code at 2 GHz."""
        codes = all_codes() if codes is None else codes
        leak, tap, _ = self.responses(codes)
        zero_leak, zero_tap, _ = self.responses([search.ZERO])
        emfs = search.leak_phasors(leak_dbm, phases)
        found = {}
        for phase, emf in emfs.items():
            residual = np.abs(leak * emf + tap)
            best = int(np.argmin(residual))
            reference = abs(zero_leak[0] * emf + zero_tap[0])
            found[phase] = (codes[best], measure.cancellation_db(reference, residual[best]))
        return found

    def band_cancellation(self, code, phase, leak_dbm, delay, offsets):
        """Cancellation at CARRIER + offset of a leak with a group delay, the code held.

        The leak EMF keeps its SI phase at the carrier and turns by -2 pi offset delay; the tap
        EMF stays the one that delivers 0 dBm at the carrier.
        """
        _, _, emf = self.responses([code, search.ZERO])
        amplitude = measure.source_amplitude(leak_dbm)
        result = []
        for offset in offsets:
            frequency = CARRIER + offset
            leak, tap, _ = self.responses([code, search.ZERO], frequency, tap_emf=emf)
            source = amplitude * np.exp(1j * (math.radians(phase) - 2 * math.pi * offset * delay))
            output = leak * source + tap
            result.append(measure.cancellation_db(abs(output[1]), abs(output[0])))
        return np.array(result)

    # match

    def antenna_port(self, code, low=1.8e9, high=2.2e9):
        """The antenna port at one code as a one-port network over the model's points in the band,
        the tap terminated: its admittance with the 50 ohm antenna taken back out."""
        frequencies = [f for f in self.core["frequencies"] if low - FREQUENCY_MATCH <= f <= high + FREQUENCY_MATCH]
        if not frequencies:
            raise ModelError(f"no model point from {low / 1e9:g} to {high / 1e9:g} GHz")
        reflection = []
        for frequency in frequencies:
            voltage = self.solve([code], frequency, [{"rf_in": 1.0}])[0, NODES.index("rf_in"), 0]
            impedance = 1 / (1 / voltage - 1 / SOURCE_OHMS)
            reflection.append((impedance - SOURCE_OHMS) / (impedance + SOURCE_OHMS))
        return skrf.Network(frequency=skrf.Frequency.from_f(np.array(frequencies), unit="hz"),
                            s=np.array(reflection).reshape(-1, 1, 1), z0=SOURCE_OHMS, name=str(code))

    # noise

    def source_admittance(self, codes, frequency):
        """Admittance at inj of the canceller, transformer and tap termination, the LNTA and
        antenna taken away."""
        matrix = self.system(codes, frequency, lnta=False)
        rf_in = NODES.index("rf_in")
        matrix[:, rf_in, rf_in] = 1.0
        right = np.zeros((len(codes), matrix.shape[1]), dtype=complex)
        right[:, NODES.index("inj")] = 1.0
        voltages = np.linalg.solve(matrix, right[..., None])[..., 0]
        return 1 / voltages[:, NODES.index("inj")]

    def noise_figure(self, codes, frequency, celsius):
        """Noise figure in dB of each code, antenna at 290 K, every other part at celsius.

        The canceller side is passive and reciprocal, so its noise current at inj is
        4 k T Re(Y). The LNTA with the antenna on rf_in adds N(Y) = Si + |Y|^2 Sv + 2 Re(Y* C).
        """
        noise = self.lnta["noise"]
        point = _index(noise["frequencies"], frequency, "LNTA noise")
        source = self.source_admittance(codes, frequency)
        lnta = (noise["current"][point] + np.abs(source) ** 2 * noise["voltage"][point]
                + 2 * (np.conj(source) * noise["correlation"][point]).real)
        kelvin = celsius + 273.15
        canceller = 4 * measure.BOLTZMANN * kelvin * source.real
        voltages = self.solve(codes, frequency, [{"rf_in": 1 / SOURCE_OHMS}, {"inj": 1.0}])
        out = self.output(voltages, frequency)
        antenna = 4 * measure.BOLTZMANN * measure.T0 * SOURCE_OHMS * np.abs(out[:, 0]) ** 2
        added = (lnta + canceller) * np.abs(out[:, 1]) ** 2
        return 10 * np.log10(1 + added / antenna)


def all_codes():
    return [search.Code(quadrant, r, c) for quadrant in search.QUADRANTS
            for r in range(search.LEVELS) for c in range(search.LEVELS)]


def full_code_codes():
    """Each DAC at 31 with the other at 0, in every quadrant: the agreement rows' codes."""
    return {("r", quadrant): search.Code(quadrant, 31, 0) for quadrant in search.QUADRANTS} | \
        {("c", quadrant): search.Code(quadrant, 0, 31) for quadrant in search.QUADRANTS}


def agreement(model_gain, circuit_gain):
    """(magnitude error in dB, phase error in degrees) of the model against the circuit."""
    for label, value in (("model", model_gain), ("circuit", circuit_gain)):
        if not isinstance(value, (complex, float, int, np.number)) or not np.isfinite(value) or value == 0:
            raise ModelError(f"{label} gain {value!r}")
    ratio = complex(model_gain) / complex(circuit_gain)
    return 20 * math.log10(abs(ratio)), math.degrees(math.atan2(ratio.imag, ratio.real))


# effective IIP3, half duplex

@dataclass(frozen=True)
class HalfDuplex:
    """Tones of the half-duplex case: TX, a jammer half-way to the receive channel, and the IM3
    product 2 f_jammer - f_tx that falls in the receive channel."""
    tx: float
    jammer: float

    @property
    def im3(self):
        return 2 * self.jammer - self.tx


def intermodulation_terms(fitted, code, tones, leak_dbm, lnta_k, canceller_k):
    """IM3 at out per volt squared of jammer EMF, of the LNTA and of the canceller at code.

    The LNTA's IM3 is lnta_k Vj^2 conj(Vtx) of the tones at inj, with the TX left uncancelled
    (code 0). The canceller's is a current canceller_k Vtap Vj^2 into inj at the code, the tap
    EMF being the one that delivers 0 dBm. Returns (lnta, canceller) magnitudes at out.
    """
    zero = search.ZERO
    tx = fitted.solve([zero], tones.tx, [{"rf_in": 1 / SOURCE_OHMS}])[0, NODES.index("inj"), 0]
    tx *= measure.source_amplitude(leak_dbm)
    jammer = fitted.solve([zero, code], tones.jammer, [{"rf_in": 1 / SOURCE_OHMS}])[:, NODES.index("inj"), 0]
    receive = fitted.output(fitted.solve([code], tones.im3, [{"inj": 1.0}]), tones.im3)[0, 0]
    _, _, emf = fitted.responses([code], tones.tx)
    lnta = abs(lnta_k) * abs(jammer[0]) ** 2 * abs(tx)
    canceller = abs(canceller_k) * emf[0] * abs(jammer[1]) ** 2 * abs(receive)
    return lnta, canceller


def iip3_gain_db(cancellation_db, lnta, canceller):
    """Gain of the half-duplex effective IIP3 when the TX at inj is cancelled by cancellation_db.

    The LNTA's IM3 falls with the residual TX, the canceller's stays; the two are added in
    magnitude, the worst phase. IIP3 = P_jammer + (P_TX - IM3) / 2 with the uncancelled TX, so
    the gain is half the fall of the IM3 in dB: cancellation / 2 with a linear canceller.
    """
    values = np.asarray(cancellation_db, dtype=float)
    if lnta <= 0 or canceller < 0 or not (math.isfinite(lnta) and math.isfinite(canceller)):
        raise ModelError(f"IM3 terms {lnta!r}, {canceller!r}")
    residual = lnta * 10 ** (-values / 20) + canceller
    return 10 * np.log10(lnta / residual)


# canceller compression

def gain_change_db(cubic, amplitude):
    """Canceller gain at a tap EMF amplitude over its small-signal gain, current = G1 A (1 + c3 A^2)."""
    return 20 * math.log10(abs(1 + cubic * amplitude ** 2))


def compression_point_dbm(cubic, unit):
    """Tap power at which the cubic alone takes 1 dB off the gain, or None when it never does.

    unit is the EMF amplitude of 0 dBm delivered. |1 + c3 x| = 10^(-1/20) is a quadratic in x = A^2.
    """
    target = 10 ** (-1 / 20)
    size = abs(cubic) ** 2
    if size == 0:
        return None
    roots = np.roots([size, 2 * cubic.real, 1 - target ** 2])
    found = sorted(root.real for root in roots if abs(root.imag) < 1e-12 * abs(root) and root.real > 0)
    if not found:
        return None
    return 10 * math.log10(found[0] / unit ** 2)
