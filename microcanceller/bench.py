"""Testbench plumbing: decks from the templates in benches/, the corner in force, runs and devices."""

import json
import math
import os
import re
import sys
from pathlib import Path

from design.devices import FABRIC_RATIO
from microcanceller import measure, ngspice, search

ROOT = ngspice.ROOT
LEAVES = ("lnta", "bias", "rdac", "cdac", "switches", "levelshift")
HIERARCHY = ("spice/canceller_core.sp", "spice/canceller.sp", "spice/microcanceller.sp",
             "tb/transformer.sp", "tb/mixer.sp")
HV_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
TOP = "xdut"


class BenchError(RuntimeError):
    pass


# corner

def corner(name=None):
    """Name, vdd, vddh and temperature: signoff's corner when it runs us, else the one named."""
    if "SIGNOFF_VDD" in os.environ:
        return ngspice.corner_values()
    name = name or os.environ.get("MICROCANCELLER_CORNER") or "tt"
    if name not in ngspice.CORNERS:
        raise BenchError(f"no corner {name}")
    values = ngspice.CORNERS[name]
    return dict(corner=name, vdd=values["vdd"], vddh=values["vddh"], temp=values["temp"])


def seed():
    """Mismatch seed of a run outside signoff (MICROCANCELLER_SEED), or None for nominal models."""
    given = os.environ.get("MICROCANCELLER_SEED")
    if given is None:
        return None
    if not given.isdigit() or int(given) < 1:
        raise BenchError(f"MICROCANCELLER_SEED={given!r} is not a seed (1 or more)")
    return int(given)


def header(name=None):
    return ngspice.header(corner(name)["corner"], seed())


def models():
    """Nominal or mismatch models, as words for a bench's first line."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        if "_mismatch" in Path(given).read_text():
            return f"mismatch models, signoff's seed {os.environ.get('SIGNOFF_SEED', '(not given)')}"
        return "nominal models"
    return "nominal models" if seed() is None else f"mismatch models, seed {seed()}"


def netlist():
    """Include lines for the leaf cells and the hierarchy above them."""
    return include_lines(_paths(None))


def folder(bench, name=None):
    """Run folder: signoff's own, or build/benches/BENCH/CORNER."""
    given = os.environ.get("SIGNOFF_DIR")
    sample = "" if seed() is None else f"_seed{seed()}"
    path = Path(given) if given else ROOT / "build" / "benches" / bench / (corner(name)["corner"] + sample)
    path.mkdir(parents=True, exist_ok=True)
    return path


# decks

def code_drivers():
    """Code pins at 0 or vdd through 1 kohm; each level follows the vdd ramp and is set by alter."""
    lines = []
    for pin in search.PINS:
        lines.append(f"E{pin} {pin}_drive 0 vdd 0 0")
        lines.append(f"R{pin} {pin}_drive {pin} 1k")
    return "\n".join(lines) + "\n"


def fill(template, values):
    """Replace every @NAME@ in the template; a name left over or unused is an error."""
    used = set()

    def replace(match):
        key = match.group(1)
        if key not in values:
            raise BenchError(f"template has @{key}@ and no value for it")
        used.add(key)
        return str(values[key])

    text = re.sub(r"@([A-Z_]+)@", replace, template)
    unused = set(values) - used
    if unused:
        raise BenchError(f"template lacks {', '.join(sorted(unused))}")
    return text


def deck(bench, name=None, **values):
    """benches/BENCH.sp filled with the header, netlist, supplies, code drivers and values."""
    levels = corner(name)
    base = dict(HEADER=header(name), NETLIST=netlist(), VDD=levels["vdd"], VDDH=levels["vddh"],
                CODES=code_drivers())
    base.update(values)
    return fill((ROOT / "benches" / f"{bench}.sp").read_text(), base)


def run(text, where, name):
    """Run a deck; its shell steps find this package through PYTHONPATH."""
    path = os.environ.get("PYTHONPATH", "")
    if str(ROOT) not in path.split(os.pathsep):
        os.environ["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), path]))
    return ngspice.run(text, where, name)


def python():
    return sys.executable


def probed_top():
    """The microcanceller top with inj split by a port pair, so a bench can put a probe in it.

    The LNTA keeps inj and fb, the canceller gets injc; the bench connects them through a 0 V
    source. Fails if the top no longer has its one canceller on inj.
    """
    text = (ROOT / "spice" / "microcanceller.sp").read_text()
    lines, found = [], 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and fields[1].lower() == "microcanceller":
            line = line.replace(fields[1], "microcanceller_probe", 1) + " inj injc"
        elif fields and fields[0].lower() == ".ends":
            line = ".ends microcanceller_probe"
        elif fields and fields[0].lower().startswith("x") and fields[-1].lower() == "canceller":
            if fields[3].lower() != "inj":
                raise BenchError("canceller of the top is not on inj")
            fields[3] = "injc"
            line, found = " ".join(fields), found + 1
        lines.append(line)
    if found != 1:
        raise BenchError(f"top has {found} canceller instances, want 1")
    return "\n".join(lines) + "\n"


# devices of the hierarchy

def _cards(path):
    """SPICE cards of a file with continuation lines joined and comments dropped, lower case."""
    cards = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not cards:
                raise BenchError(f"{path}: continuation with nothing before it")
            cards[-1] += " " + line.lstrip()[1:]
        else:
            cards.append(line.strip())
    return [card.lower() for card in cards]


def subcircuits(paths):
    """{name: (ports, cards)} of every subcircuit in the files."""
    found, current = {}, None
    for path in paths:
        for card in _cards(path):
            fields = card.split()
            if fields[0] == ".subckt":
                ports = [field for field in fields[2:] if "=" not in field]
                current = (fields[1], ports, [])
            elif fields[0] == ".ends":
                if current is None:
                    raise BenchError(f"{path}: .ends without .subckt")
                found[current[0]] = (current[1], current[2])
                current = None
            elif current is not None:
                current[2].append(card)
        if current is not None:
            raise BenchError(f"{path}: subcircuit {current[0]} has no .ends")
    return found


def instances(paths=None, top="microcanceller", instance=TOP, ports=None):
    """Every kit device under the top: [(flat name, model, flat nodes)].

    Names follow ngspice's flattening (xdut.xcanceller.xls_r4.xmna2), and a node that is a port
    of the top takes the name the bench gives it in ports (default: its own, vss as 0).
    """
    paths = _paths(paths)
    cells = subcircuits(paths)
    if top not in cells:
        raise BenchError(f"no subcircuit {top}")
    names = ports or {port: ("0" if port == "vss" else port) for port in cells[top][0]}
    found = []

    def walk(cell, path, mapping):
        for card in cells[cell][1]:
            fields = card.split()
            if not fields[0].startswith("x"):
                continue
            nodes = [field for field in fields[1:] if "=" not in field]
            if len(nodes) < 2:
                raise BenchError(f"{cell}: instance without nodes: {card}")
            model, nodes = nodes[-1], nodes[:-1]
            flat = [mapping.get(node, "0" if node in ("0", "gnd") else f"{path}.{node}")
                    for node in nodes]
            name = f"{path}.{fields[0]}"
            if model in cells:
                inner = cells[model][0]
                if len(inner) != len(flat):
                    raise BenchError(f"{name}: {len(flat)} nodes for {model} of {len(inner)} ports")
                walk(model, name, dict(zip(inner, flat)))
            else:
                found.append((name, model, flat))

    walk(top, instance, {port: names[port] for port in cells[top][0]})
    return found


def hv_devices(paths=None, **where):
    """Every sg13_hv device under the top: {flat name: (drain, gate, source, body)}."""
    devices, seen = {}, set()
    for name, model, nodes in instances(paths, **where):
        if model in HV_DEVICES:
            if len(nodes) != 4:
                raise BenchError(f"{name}: {len(nodes)} terminals")
            # an extracted switch comes as one device a finger, all on the same nets
            key = (nodes[1], nodes[3], frozenset((nodes[0], nodes[2])))
            if key not in seen:
                seen.add(key)
                devices[name] = tuple(nodes)
    if not devices:
        raise BenchError("no sg13_hv devices found")
    return devices


def switch_gates(paths=None, canceller=f"{TOP}.xcanceller", **where):
    """Switches whose gate is fed by a resistor from a level-shifted gate line.

    Returns {device: (line, inverted)}, line being a code pin (r4 .. c0, rpol, cpol) and
    inverted true for its complement (g_r4b). The lines are the g_* nets of the canceller
    instance named by canceller.
    """
    found = instances(paths, **where)
    line_pattern = re.compile(rf"^{re.escape(canceller)}\.g_(r[0-4]|c[0-4]|rpol|cpol)(b?)$")
    feeds = {}
    for name, model, nodes in found:
        if model in ("rhigh", "rppd"):
            for here, there in ((nodes[0], nodes[1]), (nodes[1], nodes[0])):
                match = line_pattern.match(there)
                if match:
                    feeds[here] = (match.group(1), match.group(2) == "b")
    gates, seen = {}, set()
    for name, model, nodes in found:
        if model not in HV_DEVICES or nodes[1] not in feeds:
            continue
        # an extracted switch comes as one device a finger, all on the same nets
        key = (nodes[1], frozenset((nodes[0], nodes[2])))
        if key not in seen:
            seen.add(key)
            gates[name] = feeds[nodes[1]]
    lines = {line for line, _ in gates.values()}
    if lines != set(search.PINS):
        raise BenchError(f"switch gates reach lines {sorted(lines)}, want every code pin")
    return gates


def gate_probes(gates, supply=None):
    """Control lines that store the operating point of each run: the VGS of every switch and
    the LNTA supply current, summed over the devices in supply (see lnta_supply)."""
    lines, names = [], []
    for index, device in enumerate(sorted(gates)):
        lines.append(f"    let vgs_{index} = @{model_instance(device, 'sg13_hv_nmos')}[vgs]")
        names.append(f"vgs_{index}")
    supply = lnta_supply() if supply is None else supply
    lines.append(f"    let {LNTA_CURRENT} = {current_sum(supply)}")
    names.append(LNTA_CURRENT)
    lines.append(f"    wrdata {{$stage}}_gates_{{$tag}}.txt {' '.join(names)}")
    return "\n".join(lines), names


def settings_run(bench, where, codes, name=None, gates=None, supply=None, paths=None, prefix=f"{TOP}.",
                 **values):
    """Run benches/BENCH.sp over a fixed list of codes, checking every switch and the LNTA
    current at each against an on-state reference made first. paths are the netlist files of
    the deck when they are not the default ones, and prefix places the top's blocks in it, for
    its nodeset."""
    where = Path(where)
    for stale in where.glob("setting_gates_*.txt"):
        stale.unlink()
    reference, hints = reference_run(where, name)
    search.write_plan(where / "settings.raw", codes)
    gates = switch_gates() if gates is None else gates
    probes, names = gate_probes(gates, supply)
    hinted = nodeset(hints, corner(name)["vddh"], paths, prefix)
    log = run(deck(bench, name, GATES=probes, NODESET=hinted, **values), where, bench)
    check_gates(where, "setting", codes, gates, names, corner(name)["vddh"], reference)
    return log


def check_gates(where, stage, codes, gates, names, vddh, reference):
    """Every switch on or off as the code asks, and the LNTA on, at each AC run.

    An operating point that fell back to a transient can leave a level shifter in the wrong
    state, or the bias in its off state, so each code is checked rather than trusted.
    """
    for index, code in enumerate(codes):
        table = measure.read_vectors(Path(where) / f"{stage}_gates_{index}.txt", names)
        wrong = wrong_switch(table, names, gates, code.pins(), vddh)
        if wrong:
            raise BenchError(f"{stage} run {index} ({code}): {wrong}")
        try:
            lnta_check(float(table[LNTA_CURRENT][0]), reference)
        except BenchError as exc:
            raise BenchError(f"{stage} run {index} ({code}): {exc}") from exc


# a switch is on with at least this share of vddh as VGS, and off with at most this
GATE_ON, GATE_OFF = 0.25, 0.1


def wrong_switch(table, names, gates, pins, vddh):
    """Words on the first switch whose VGS (table[name], names in the order of sorted(gates))
    disagrees with the code pins, or "" when every one is on or off as asked."""
    for device, name in zip(sorted(gates), names):
        line, inverted = gates[device]
        on = bool(pins[line]) != inverted
        vgs = float(table[name][0])
        if (on and vgs < GATE_ON * vddh) or (not on and vgs > GATE_OFF * vddh):
            return f"{device} has VGS {vgs:.2f} V, want it {'on' if on else 'off'}"
    return ""


def model_instance(device, kind):
    """OSDI instance inside a kit MOS subcircuit, for @...[vth] and friends."""
    return f"n.{device}.n{kind}"


# tap staircase

# The compression and core benches raise the tap in these steps: each ramps, the tones settle,
# then the measured periods. The compression bench's held CW run checks it against a long hold.
TAP_DBM = tuple(range(0, 13))
TAP_RAMP, TAP_SETTLE, TAP_PERIODS = 0.5e-9, 2.5e-9, 4
TAP_STEP = TAP_RAMP + TAP_SETTLE + TAP_PERIODS / search.FREQUENCY


def tap_envelope(steps, start, stop):
    """PWL of the tap EMF in units of its 0 dBm amplitude (sqrt of the delivered power in mW),
    one step of each (dBm, length) from start, held to stop."""
    points, level = [(0.0, 0.0)], 0.0
    for power, length in steps:
        target = math.sqrt(10 ** (power / 10))
        points += [(start, level), (start + TAP_RAMP, target)]
        level, start = target, start + length
    points.append((stop + 1e-9, level))
    return " ".join(f"{time:.12g} {value:.9g}" for time, value in points)


# LNTA current

LNTA_CURRENT = "lnta_current"
MOS_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", *HV_DEVICES)
CAPACITORS = ("cap_cmim", "cap_rfcmim", "cparasitic")
RESISTORS = ("rppd", "rhigh", "rsil")
# An AC run's LNTA current over the on-state reference must fall inside this window. The two
# agree within 0.01 % at tt, nominal and in mismatch seeds 1 to 6, because both decks draw the
# same mismatch; the current itself moved from 6.4 to 8.1 mA over those seeds, so no fixed
# current could stand in. A bias stuck halfway gives 0.5.
LNTA_WINDOW = (0.95, 1.05)
REFERENCE_RAMP = (0.1e-6, 1.1e-6)
REFERENCE_STOP = 6e-6
REFERENCE_EARLY = 5e-6
# the reference must have stopped moving between REFERENCE_EARLY and REFERENCE_STOP
REFERENCE_SETTLED = 2e-3


def lnta_supply(paths=None, instance=f"{TOP}.xlnta"):
    """[(device, model)] of the LNTA's kit MOS devices that carry its supply current.

    Those are the devices with drain or source on its vdd pin, and those on the far node of a
    resistor from vdd (a tail resistor), whose current they carry. Any other device on vdd or on
    such a node would carry current that the sum misses, so it is an error.
    """
    pin = "supply_pin"
    cells = subcircuits(_paths(paths))
    if "lnta" not in cells or "vdd" not in cells["lnta"][0]:
        raise BenchError("no lnta subcircuit with a vdd pin")
    ports = {port: pin if port == "vdd" else ("0" if port == "vss" else f"{instance}.{port}")
             for port in cells["lnta"][0]}
    listed = instances(paths, top="lnta", instance=instance, ports=ports)
    tails = {}
    for name, model, nodes in listed:
        if model in RESISTORS and pin in nodes[:2]:
            far = nodes[1] if nodes[0] == pin else nodes[0]
            if far in ports.values() or far == pin:
                raise BenchError(f"{name} ({model}) joins the LNTA supply to a port")
            tails[far] = name
    devices = []
    for node, label in [(pin, "supply")] + [(far, f"tail of {name}") for far, name in tails.items()]:
        found = []
        for name, model, nodes in listed:
            if node not in nodes or (model in RESISTORS and name == tails.get(node)):
                continue
            if model in MOS_DEVICES:
                if len(nodes) != 4:
                    raise BenchError(f"{name}: {len(nodes)} terminals")
                if node in (nodes[0], nodes[2]):
                    found.append((name, model))
            elif model in RESISTORS and node == pin:
                continue
            elif model not in CAPACITORS:
                raise BenchError(f"{name} ({model}) on the LNTA {label} is not counted in its current")
        if node != pin and not found:
            raise BenchError(f"{tails[node]} on the LNTA supply feeds no MOS device")
        devices += found
    if not devices:
        raise BenchError("no LNTA device on vdd")
    return devices


def current_sum(devices):
    """Control expression: the summed drain currents of devices at the last operating point."""
    return " + ".join(f"abs(@{model_instance(name, model)}[ids])" for name, model in devices)


def lnta_check(current, reference, window=LNTA_WINDOW):
    """Ratio of an AC run's LNTA current to the on-state reference; outside window is an error."""
    for label, value in (("LNTA current", current), ("reference", reference)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{label} is {value!r}")
    if not reference > 0:
        raise BenchError(f"reference LNTA current {reference!r} is not positive")
    ratio = current / reference
    if not window[0] <= ratio <= window[1]:
        raise BenchError(f"LNTA current {current * 1e3:.4g} mA is {ratio:.3f} of the on-state reference "
                         f"{reference * 1e3:.4g} mA, outside {window[0]} to {window[1]}")
    return ratio


def reference_top(paths=None):
    """The microcanceller top without its canceller, the LNTA's vdd pin brought out as vdd_lnta."""
    cells = subcircuits(_paths(paths))
    if "lnta" not in cells:
        raise BenchError("no lnta subcircuit")
    position = cells["lnta"][0].index("vdd")
    text = (ROOT / "spice" / "microcanceller.sp").read_text()
    lines, found = [], {"lnta": 0, "canceller": 0}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("+"):
            raise BenchError("continuation line in the top")
        if fields and fields[0].lower() == ".subckt" and fields[1].lower() == "microcanceller":
            line = line.replace(fields[1], "microcanceller_reference", 1) + " vdd_lnta"
        elif fields and fields[0].lower() == ".ends":
            line = ".ends microcanceller_reference"
        elif fields and fields[0].lower().startswith("x") and fields[-1].lower() in found:
            found[fields[-1].lower()] += 1
            if fields[-1].lower() == "canceller":
                continue
            fields[1 + position] = "vdd_lnta"
            line = " ".join(fields)
        lines.append(line)
    if found != {"lnta": 1, "canceller": 1}:
        raise BenchError(f"top has {found} LNTA and canceller instances, want one each")
    return "\n".join(lines) + "\n"


def reference_deck(name=None):
    """Every block of the top but the canceller, which reaches the LNTA through capacitors only,
    from power-up: the bias starts by its own start-up, as on the board. It also prints the
    nets of the LNTA and bias at the end, where they sit at their operating point."""
    levels = corner(name)
    start, end = REFERENCE_RAMP
    supply = lnta_supply()
    nets = hinted_nets()
    return "\n".join([
        "* on-state reference of the LNTA current, from power-up",
        header(name), netlist(), reference_top(), ".options method=gear reltol=1e-4",
        f"Vvdd vdd 0 dc 0 pwl(0 0 {start:.3e} 0 {end:.3e} {levels['vdd']})",
        f"Vvddh vddh 0 dc 0 pwl(0 0 {start:.3e} 0 {end:.3e} {levels['vddh']})",
        "Vlnta vdd vdd_lnta dc 0", "Rant rf_in 0 50",
        "Vtap tap 0 dc 0", "Rtap tap pri 50", "Xtap pri sec_p sec_n 0 transformer",
        code_drivers(),
        "Xdut rf_in sec_p sec_n out r4 r3 r2 r1 r0 c4 c3 c2 c1 c0 rpol cpol vdd vddh 0 vdd_lnta "
        "microcanceller_reference",
        "Xmixer out 0 mixer",
        ".control",
        "save i(vlnta) " + " ".join(f"v({TOP}.{net})" for net in nets),
        f"tran 10n {REFERENCE_STOP:.3e}",
        f"meas tran lnta_early find i(vlnta) at={REFERENCE_EARLY:.3e}",
        "let lnta_supply = i(vlnta)[length(i(vlnta)) - 1]",
        f"let lnta_devices = {current_sum(supply)}",
        "print lnta_supply lnta_devices",
        *[f"let {HINT}{index} = v({TOP}.{net})[length(i(vlnta)) - 1]" for index, net in enumerate(nets)],
        *[f"print {HINT}{index}" for index in range(len(nets))],
        ".endc", ".end", ""])


def printed(log, label, what):
    """The number that the reference deck printed exactly once as label = value."""
    found = re.findall(rf"^{re.escape(label)}\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        raise BenchError(f"reference: {what} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError as exc:
        raise BenchError(f"reference: {what} = {found[0]!r}") from exc
    if not math.isfinite(value):
        raise BenchError(f"reference: {what} = {found[0]!r}")
    return value


def read_reference(log):
    """(supply, devices, early) currents printed by the reference deck; each exactly once."""
    return tuple(printed(log, label, label) for label in ("lnta_supply", "lnta_devices", "lnta_early"))


def reference_current(supply, devices, early):
    """The reference current, once the device sum accounts for the supply and it has settled."""
    if not supply > 0:
        raise BenchError(f"reference LNTA supply current {supply!r} is not positive")
    if abs(devices - supply) > 0.01 * supply:
        raise BenchError(f"LNTA devices on vdd carry {devices * 1e3:.4g} mA of its "
                         f"{supply * 1e3:.4g} mA supply current")
    if abs(early - supply) > REFERENCE_SETTLED * supply:
        raise BenchError(f"reference LNTA current still moving: {early * 1e3:.5g} mA at "
                         f"{REFERENCE_EARLY * 1e6:g} us, {supply * 1e3:.5g} mA at {REFERENCE_STOP * 1e6:g} us")
    return supply


def reference_run(where, name=None):
    """LNTA supply current of the on-state reference, from its own run in the bench's folder,
    and the voltage of each net of the LNTA and bias at its end."""
    log = run(reference_deck(name), where, "lnta_reference")
    current = reference_current(*read_reference(log))
    print(f"LNTA on-state reference {current * 1e3:.4f} mA; every AC run must be within "
          f"{LNTA_WINDOW[0]} to {LNTA_WINDOW[1]} of it")
    return current, read_hints(log, hinted_nets())


def lnta_reference(where, name=None):
    return reference_run(where, name)[0]


# operating-point hints

# The whole circuit needed gmin stepping at every corner, with about ten times the Newton
# iterations of a hinted run, because the bias and the LNTA's servo are high-gain loops and
# the fabric hangs on rhigh feeds. Nodesets at the on state let Newton find it: the nets of the
# LNTA and bias from the reference run, the fabric at its share of vddh, and the cascode rail of
# each level shifter at half of vddh. Rough values for the bias alone were not enough: with the
# servo left free, Newton failed from some of them and not from others.
HINT = "hint_"
HINTED_CELLS = ("lnta", "bias")
FABRIC = ("dump", "fp", "fn", "sum")
SHIFTER_RAIL, SHIFTER_SHARE = "mid", 0.5


def _inner(cell):
    ports, cards = cell
    nets = set()
    for card in cards:
        nodes = [field for field in card.split()[1:] if "=" not in field]
        nets.update(nodes[:-1])
    return nets - set(ports) - {"0", "gnd"}


def hinted_nets(paths=None):
    """Nets of the LNTA and bias below the top, as instance.net, and the top's own nets that
    join them (inj, ibias), sorted."""
    cells = subcircuits(_paths(paths))
    if "microcanceller" not in cells:
        raise BenchError("no microcanceller subcircuit")
    ports, cards = cells["microcanceller"]
    nets, placed = set(), set()
    for card in cards:
        fields = card.split()
        nodes = [field for field in fields[1:] if "=" not in field]
        model = nodes[-1]
        if model not in HINTED_CELLS:
            continue
        if model not in cells:
            raise BenchError(f"no {model} subcircuit")
        placed.add(model)
        nets.update(f"{fields[0]}.{net}" for net in _inner(cells[model]))
        nets.update(node for node in nodes[:-1] if node not in ports and node not in ("0", "gnd"))
    if placed != set(HINTED_CELLS):
        raise BenchError(f"top places {sorted(placed)}, want {', '.join(HINTED_CELLS)}")
    return sorted(nets)


def read_hints(log, nets):
    """{net: volts} of the nets that the reference deck printed once each, in order."""
    return {net: printed(log, f"{HINT}{index}", f"net {net}") for index, net in enumerate(nets)}


def switch_array_net(node):
    """Local name in the switch array of a flat node, or None: a schematic core names its nets
    x...xswitches.dump, an extracted one x...xcore.xswitches_dump."""
    head, _, tail = node.rpartition(".")
    if head.endswith(".xswitches") or head == "xswitches":
        return tail
    if tail.startswith("xswitches_"):
        return tail[len("xswitches_"):]
    return None


def nodeset(hints, vddh, paths=None, prefix=f"{TOP}."):
    """A .nodeset card for the hinted nets, the fabric and every level shifter's cascode rail,
    with the blocks of the top placed under prefix (xdut. in most decks)."""
    if not hints:
        raise BenchError("no nets to hint")
    canceller = f"{prefix}xcanceller"
    nodes = {node for _, _, flat in instances(paths, top="canceller", instance=canceller) for node in flat}
    fabric = {}
    for node in nodes:
        local = switch_array_net(node)
        if local in FABRIC:
            fabric.setdefault(local, []).append(node)
    if sorted(fabric) != sorted(FABRIC) or any(len(found) != 1 for found in fabric.values()):
        raise BenchError(f"fabric nets found: {fabric}, want one each of {', '.join(FABRIC)}")
    rails = [f"{canceller}.xls_{pin}.{SHIFTER_RAIL}" for pin in search.PINS]
    missing = [rail for rail in rails if rail not in nodes]
    if missing:
        raise BenchError(f"level shifter rails not found: {', '.join(missing)}")
    values = [(f"{prefix}{net}", volts) for net, volts in sorted(hints.items())]
    values += [(fabric[net][0], FABRIC_RATIO * vddh) for net in FABRIC]
    values += [(rail, SHIFTER_SHARE * vddh) for rail in rails]
    return ".nodeset " + " ".join(f"v({node})={volts:.4f}" for node, volts in values) + "\n"


def _paths(paths):
    """The netlist files: signoff's leaves, or our own schematics, and the hierarchy above them.

    A drawn cell in signoff's netlist (canceller_core, extracted) takes the place of its
    hierarchy file.
    """
    if paths is not None:
        return paths
    given = os.environ.get("SIGNOFF_NETLIST")
    paths = [Path(given)] if given else [ROOT / "spice" / f"{cell}.sp" for cell in LEAVES]
    leaves = set(subcircuits(paths)) if given else set()
    return paths + [ROOT / path for path in HIERARCHY if Path(path).stem not in leaves]


def include_lines(paths):
    missing = [str(path) for path in paths if not Path(path).is_file()]
    if missing:
        raise BenchError(f"missing netlist files: {', '.join(missing)}")
    return "".join(f".include {path}\n" for path in paths)


# drawn cells, and the schematic files that stand for each
DRAWN = {"lnta": ("lnta",), "canceller_core": ("rdac", "cdac", "switches")}


def schematic_cells(where):
    """Netlist files with every drawn cell of signoff's netlist as its schematic, or None when it
    carries none.

    A cell counts as drawn where its cards differ from its own schematic's. A figure that the
    specification holds on the schematic takes the same netlist without the drawn cells, and
    their own cells in their place.
    """
    given = os.environ.get("SIGNOFF_NETLIST")
    if not given:
        return None
    cells = subcircuits([Path(given)])
    own = subcircuits([ROOT / "spice" / f"{cell}.sp" for cell in DRAWN])
    drawn = [cell for cell in DRAWN if cell in cells and cells[cell] != own[cell]]
    if not drawn:
        return None
    kept, skipping = [], None
    for line in Path(given).read_text().splitlines():
        fields = line.lower().split()
        if fields[:1] == [".subckt"] and len(fields) > 1 and fields[1] in drawn:
            skipping = fields[1]
        elif skipping and fields[:1] == [".ends"]:
            skipping = None
            continue
        if not skipping:
            kept.append(line)
    if skipping:
        raise BenchError(f"{given}: {skipping} has no .ends")
    where = Path(where)
    where.mkdir(parents=True, exist_ok=True)
    schematic = where / "cells_schematic.sp"
    schematic.write_text("\n".join(kept) + "\n")
    leaves = set(subcircuits([schematic]))
    return ([schematic] + [ROOT / "spice" / f"{leaf}.sp" for cell in drawn for leaf in DRAWN[cell]]
            + [ROOT / path for path in HIERARCHY if Path(path).stem not in leaves])


# code search

def search_run(bench, where, name=None, leaks=None, extra=(), chosen=None, **values):
    """Run the code search in one ngspice run of benches/BENCH.sp and read its result.

    leaks maps a level name to the available leak power in dBm; extra codes are simulated
    exactly too; chosen asks for the plan of later runs in the same deck.
    """
    where = Path(where)
    for stage in ("probe", *search.STAGES, "chosen"):
        for stale in [*where.glob(f"{stage}_*.txt"), where / f"{stage}.raw", where / f"{stage}.json"]:
            stale.unlink(missing_ok=True)
    settings = {"leaks": leaks or {"nominal": -18.0}, "extra": search.code_list(extra)}
    if chosen:
        settings["chosen"] = chosen
    (where / "search.json").write_text(json.dumps(settings, indent=1))
    search.write_plan(where / "probe.raw", search.probe_codes())
    reference, hints = reference_run(where, name)
    gates = switch_gates()
    probes, names = gate_probes(gates)
    print(f"{ngspice.PROGRESS} search stage probe next, {len(search.probe_codes())} codes", file=sys.stderr,
          flush=True)
    log = run(deck(bench, name, PYTHON=python(), GATES=probes, STAGES=" ".join(("probe", *search.STAGES)),
                   NODESET=nodeset(hints, corner(name)["vddh"]), **values), where, bench)
    folder_state = search.Folder(where)
    for stage in ("probe", *search.STAGES):
        check_gates(where, stage, folder_state.plan_codes(stage), gates, names, corner(name)["vddh"],
                    reference)
    return search.result(where), log


def ticks(start, stop, spacing=10e-12):
    """A source whose corners are breakpoints every spacing from start to stop.

    The transient then takes steps of spacing at most while a tone is measured, and large steps
    elsewhere. Steps chosen by truncation error alone left the residual of a cancelled tone
    wrong by 10 % and 15 degrees.
    """
    count = int(round((stop - start) / spacing)) + 1
    corners = " ".join(f"{start + k * spacing:.6e} {k % 2}" for k in range(count))
    return f"Vtick tick 0 pwl(0 0 {corners})\nRtick tick 0 1k\n"


# running a bench

def report(figures):
    """Print figures as name = number; a missing or non-finite one is an error."""
    for name, value in figures.items():
        if value is None or not isinstance(value, (int, float)) or value != value or \
                value in (float("inf"), float("-inf")):
            raise BenchError(f"figure {name} is {value!r}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(bench_function):
    """Run a bench function that returns its figures; any failure exits non-zero."""
    try:
        figures = bench_function()
        report(figures)
    except Exception as exc:  # every failure of a bench is a failed bench
        print(f"error: {type(exc).__name__}: {exc}", file=sys.stderr)
        sys.exit(1)
    sys.stdout.flush()


def cpu_seconds():
    """CPU time of this process and the simulators it ran."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


# cancellation

FULL_SCALE_CODES = ([search.Code(q, 31, 0) for q in search.QUADRANTS]
                    + [search.Code(q, 0, 31) for q in search.QUADRANTS])
LEAKS = {"nominal": -18.0, "full": -15.0}
# quadrants whose full scale agrees to the printed 0.01 dB are all named as the weakest
TIE_DB = 0.005


def cancel(name=None):
    """Code search at the corner with a -18 dBm leak and each DAC at full scale alone.

    The -15 dBm leak gets its own search at the typical corner only, where its row is held;
    that row takes the mismatch samples of the cancellation row, so no nominal run is needed.
    """
    where = folder("cancel", name)
    leaks = dict(LEAKS)
    if corner(name)["corner"] != "tt":
        del leaks["full"]
    found, _ = search_run("cancel", where, name, leaks=leaks, extra=FULL_SCALE_CODES)
    return found


def cancel_report(found):
    """Table lines by SI phase, and the figures of the cancel bench."""
    tables = found["tables"]
    levels = [name for name in LEAKS if name in tables]
    lines = ["SI phase" + "".join(f"  leak {LEAKS[name]:.0f} dBm: code  cancellation" for name in levels)]
    for phase in search.PHASES:
        lines.append(f"{phase:5d} deg" + "".join(
            f"  {str(tables[name][phase]['code']):>17s}  {tables[name][phase]['cancellation_db']:8.1f} dB"
            for name in levels))
    figures = {"cancellation_db": min(row["cancellation_db"] for row in tables["nominal"].values())}
    if "full" in tables:
        figures["full_scale_cancellation_db"] = min(row["cancellation_db"] for row in tables["full"].values())
    for dac, codes in (("r", FULL_SCALE_CODES[:4]), ("c", FULL_SCALE_CODES[4:])):
        scales = {f"q{code.quadrant}": search.full_scale_dbm(found["exact"][code]) for code in codes}
        weakest, level = measure.worst_tied(scales, TIE_DB)
        lines.append(f"{dac.upper()}-DAC at 31 cancels exactly: "
                     + ", ".join(f"{q.upper()} {value:.2f} dBm" for q, value in scales.items())
                     + f"; weakest {' and '.join(q.upper() for q in weakest)}")
        figures[f"full_scale_{dac}_dbm"] = level
    for name, table in (("", tables["nominal"]), ("full_scale_", tables.get("full"))):
        if table is None:
            continue
        for phase in search.PHASES:
            row = table[phase]
            figures[f"{name}cancellation_{phase}_db"] = row["cancellation_db"]
            figures[f"{name}code_{phase}_quadrant"] = row["code"].quadrant
            figures[f"{name}code_{phase}_r"] = row["code"].r
            figures[f"{name}code_{phase}_c"] = row["code"].c
    return lines, figures
