"""Small-signal admittance of the canceller core at the nets where the model joins its branches.

Every switch follows one code pin, and the nodal admittance of a network is the sum of its
branches' stamps. With each net that branches of different pins share brought out as a port,
the core at any code is the core at code 0 in Q1 plus, for each pin that is set, the change that
setting that pin alone makes. Thirteen states of the core (the netlist in force, so the
extracted one under the sign-off), each with one AC run a net, give every stamp.
"""

import zipfile
from pathlib import Path

import numpy as np

from microcanceller import bench, core_distortion, measure, search

# the core's own pins, then the nets inside it, in the order of the model's node list
PINS_OUT = ("sec_p", "sec_n", "inj")
INNER = ("fp", "fn", "rdac_in", "cdac_in", "sum", "dump",
         "rung4", "rung3", "rung2", "rung1", "rung0", "plate4", "plate3", "plate2", "plate1", "plate0")
NODES = PINS_OUT + INNER
LINES = tuple(f"g_{pin}{suffix}" for pin in search.PINS for suffix in ("", "b"))
# frequency sweeps of each state: the band for S11 and noise, and the channel either side of
# the carrier
SWEEPS = (("band", 41, 1.8e9, 2.2e9), ("channel", 11, 1.9975e9, 2.0025e9))
LEVEL_RESISTANCE = 1e3


class CoreError(RuntimeError):
    pass


def states():
    """Code 0 in Q1, then each pin set alone: (pin or None, code)."""
    found = [(None, search.ZERO)]
    for pin in search.PINS:
        if pin == "rpol":
            code = search.Code(2, 0, 0)
        elif pin == "cpol":
            code = search.Code(4, 0, 0)
        elif pin.startswith("r"):
            code = search.Code(1, 1 << int(pin[1]), 0)
        else:
            code = search.Code(1, 0, 1 << int(pin[1]))
        if [name for name, level in code.pins().items() if level] != [pin]:
            raise CoreError(f"state of {pin} sets {code.pins()}")
        found.append((pin, code))
    return found


# nets of the core in the netlist in force

def _nets(cards):
    nets = set()
    for card in cards:
        fields = card.split()
        kind = fields[0][0]
        if kind == "x":
            nets.update(field for field in fields[1:-1] if "=" not in field)
        elif kind in "rcm":
            nets.update(fields[1:3] if kind != "m" else fields[1:5])
    return nets


def net_names(paths=None, top="canceller_core"):
    """Flat name below the core instance of each inner net: sum, xswitches.sum (schematic) or
    xswitches_sum (Magic's name for it in the extracted core)."""
    cells = bench.subcircuits(bench._paths(paths))
    if top not in cells:
        raise CoreError(f"no subcircuit {top}")
    ports, cards = cells[top]
    own = _nets(cards)
    found = {}
    for net in INNER:
        if net in own:
            found[net] = net
            continue
        suffixed = sorted(name for name in own if name.endswith(f"_{net}"))
        inside = []
        for card in cards:
            fields = card.split()
            if fields[0].startswith("x") and fields[-1] in cells:
                inner_ports, inner_cards = cells[fields[-1]]
                if net in _nets(inner_cards) and net not in inner_ports:
                    inside.append(f"{fields[0]}.{net}")
        candidates = suffixed + inside
        if len(candidates) != 1:
            raise CoreError(f"net {net} of {top}: found {candidates or 'nothing'}")
        found[net] = candidates[0]
    return found


def switches(paths=None):
    """{device: (pin, inverted)} of every switch whose gate an rhigh feeds from a gate line."""
    return core_distortion.core_gates(bench._paths(paths))


# deck

def deck(vddh, gates, paths=None):
    names = net_names(paths)
    lines = []
    for line in LINES:
        lines += [f"V{line} {line}_level 0 dc 0", f"R{line} {line}_level {line} {LEVEL_RESISTANCE:g}"]
    ports = []
    for number, node in enumerate(NODES, 1):
        if node in PINS_OUT:
            ports.append(f"Vport{number} {node} 0 dc 0 ac 0")
        else:
            ports += [f"Vport{number} port{number} 0 dc 0 ac 0",
                      f"Cblock{number} port{number} xcore.{names[node]} 1"]
    currents = " ".join(f"i(vport{number})" for number in range(1, len(NODES) + 1))
    devices = sorted(gates)
    control = []
    for index, (pin, code) in enumerate(states()):
        levels = code.pins()
        for name in search.PINS:
            on = levels[name] * vddh
            control += [f"alter vg_{name} dc = {on:g}", f"alter vg_{name}b dc = {vddh - on:g}"]
        control.append("op")
        for number, device in enumerate(devices):
            control.append(f"let vgs_{number} = @{bench.model_instance(device, 'sg13_hv_nmos')}[vgs]")
        control.append(f"wrdata state{index}_gates.txt "
                       + " ".join(f"vgs_{number}" for number in range(len(devices))))
        control.append("destroy $curplot")
        # column by column: one net at 1 V, every other net held at 0 V
        for column in range(1, len(NODES) + 1):
            control.append(f"alter vport{column} acmag = 1")
            for sweep, count, start, stop in SWEEPS:
                control.append(f"ac lin {count} {start:.9g} {stop:.9g}")
                control.append(f"wrdata state{index}_{sweep}_column{column}.txt {currents}")
                control.append("destroy $curplot")
            control.append(f"alter vport{column} acmag = 0")
    return bench.fill((bench.ROOT / "benches" / "core_ports.sp").read_text(), dict(
        HEADER=bench.header(), NETLIST=bench.netlist(), VDDH=vddh, LINES="\n".join(lines),
        PORTS="\n".join(ports), STATES="\n".join(control)))


def check_states(where, gates, vddh):
    """Every switch on or off as its pin asks, at the operating point of each state."""
    names = [f"vgs_{number}" for number in range(len(gates))]
    for index, (_, code) in enumerate(states()):
        table = measure.read_vectors(Path(where) / f"state{index}_gates.txt", names)
        wrong = bench.wrong_switch(table, names, gates, code.pins(), vddh)
        if wrong:
            raise CoreError(f"{code}: {wrong}")


def read_state(where, index):
    """(frequencies, Y of shape (F, N, N)) of one state, both sweeps, 2 GHz once.

    Column j comes from the run with net j at 1 V: the current that the core draws from the
    source on net i is Y[i, j], and ngspice gives a source's current into its + terminal.
    """
    count = len(NODES)
    names = [f"i(vport{number})" for number in range(1, count + 1)]
    frequencies, blocks = [], []
    for sweep, points, _, _ in SWEEPS:
        columns = []
        for column in range(1, count + 1):
            table = measure.read_vectors(Path(where) / f"state{index}_{sweep}_column{column}.txt", names,
                                         complex_values=True)
            if table["scale"].size != points:
                raise CoreError(f"state {index} {sweep}: {table['scale'].size} points, want {points}")
            columns.append(-np.stack([table[name] for name in names], axis=-1))
        frequencies.append(table["scale"].real)
        blocks.append(np.stack(columns, axis=-1))
    frequency = np.concatenate(frequencies)
    admittance = np.concatenate(blocks)
    order = np.argsort(frequency, kind="stable")
    frequency, admittance = frequency[order], admittance[order]
    keep = np.concatenate([[True], np.diff(frequency) > 1.0])
    return frequency[keep], admittance[keep]


def run(where):
    """Core parameters at the corner in force: dict(nodes, frequencies, base, delta by pin)."""
    where = Path(where)
    where.mkdir(parents=True, exist_ok=True)
    for stale in where.glob("state*.txt"):
        stale.unlink()
    vddh = bench.corner()["vddh"]
    gates = switches()
    bench.run(deck(vddh, gates), where, "core_ports")
    check_states(where, gates, vddh)
    frequencies, base = read_state(where, 0)
    delta = {}
    for index, (pin, _) in enumerate(states()[1:], 1):
        found, admittance = read_state(where, index)
        if not np.array_equal(found, frequencies):
            raise CoreError(f"state {index} has other frequencies")
        delta[pin] = admittance - base
    return dict(nodes=list(NODES), frequencies=frequencies, base=base, delta=delta)


# parameter file

def write(path, parameters):
    """The core parameters as a numpy archive: nodes, frequencies, base and one stamp a pin."""
    checked(parameters)
    np.savez(Path(path), nodes=np.array(parameters["nodes"]), frequencies=parameters["frequencies"],
             base=parameters["base"], **{f"delta_{pin}": parameters["delta"][pin] for pin in search.PINS})


def read(path):
    """Core parameters from write; a missing file or entry, a wrong shape or a value that is not
    finite is an error."""
    path = Path(path)
    if not path.is_file():
        raise CoreError(f"{path}: missing")
    try:
        with np.load(path, allow_pickle=False) as archive:
            stored = {key: archive[key] for key in archive.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as exc:
        raise CoreError(f"{path}: not a parameter archive ({exc})") from exc
    missing = [key for key in ("nodes", "frequencies", "base", *(f"delta_{pin}" for pin in search.PINS))
               if key not in stored]
    if missing:
        raise CoreError(f"{path}: no {', '.join(missing)}")
    parameters = dict(nodes=[str(node) for node in stored["nodes"]], frequencies=stored["frequencies"],
                      base=stored["base"], delta={pin: stored[f"delta_{pin}"] for pin in search.PINS})
    try:
        return checked(parameters)
    except CoreError as exc:
        raise CoreError(f"{path}: {exc}") from exc


def checked(parameters):
    if list(parameters["nodes"]) != list(NODES):
        raise CoreError(f"nodes {list(parameters['nodes'])}, want {list(NODES)}")
    frequencies = np.asarray(parameters["frequencies"])
    if frequencies.ndim != 1 or frequencies.size == 0 or frequencies.dtype.kind != "f" \
            or not np.all(np.isfinite(frequencies)) or np.any(np.diff(frequencies) <= 0):
        raise CoreError("frequencies: want a rising list of numbers")
    shape = (frequencies.size, len(NODES), len(NODES))
    for label, array in [("base", parameters["base"])] + [(f"delta {pin}", parameters["delta"][pin])
                                                          for pin in search.PINS]:
        array = np.asarray(array)
        if array.shape != shape or array.dtype.kind != "c":
            raise CoreError(f"{label}: {array.dtype} of shape {array.shape}, want complex {shape}")
        if not np.all(np.isfinite(array)):
            raise CoreError(f"{label}: not finite")
    return parameters
