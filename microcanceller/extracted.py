"""Magic's extracted netlist with the fingers of each MOS merged back into one multi-finger device.

Magic writes one device a finger. Fingers on the same gate, body and pair of diffusion nets, of one model
and length, become one device with the summed width, finger count and junctions, as the schematic draws
it and as LVS merges them. Every other card, the parasitic capacitors among them, is kept as it is.
plates() reads the capacitance that a netlist puts on each MIM's bottom plate.

    python3 -m microcanceller.extracted MAGIC.spice MERGED.spice
"""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
SUMMED = ("w", "ng", "as", "ad", "ps", "pd")


class ExtractedError(RuntimeError):
    pass


def value(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text)
    if not match:
        raise ExtractedError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def cards(text):
    """Lines with continuations joined; comments and blank lines kept as they are."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not joined or joined[-1].startswith("*"):
                raise ExtractedError("continuation line with no card before it")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def parse_mos(card):
    """(name, [d, g, s, b], model, parameters) of a MOS card, or None for another card."""
    fields = card.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS or not fields[0][0] in "xXmM":
        return None
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise ExtractedError(f"{fields[0]}: parameter without a value: {field!r}")
        key, text = field.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise ExtractedError(f"{fields[0]}: no {key}")
    return fields[0], fields[1:5], fields[5], parameters


def merge(text):
    """The netlist text with parallel fingers merged; fails on a garbled card or an unclosed subcircuit."""
    lines, groups, order = [], {}, []
    inside = False
    for card in cards(text):
        words = card.lower().split()
        if words[:1] == [".subckt"]:
            inside = True
        elif words[:1] == [".ends"]:
            for key in order:
                lines.append(device_card(*groups[key]))
            groups, order, inside = {}, [], False
        mos = parse_mos(card) if inside else None
        if mos is None:
            lines.append(card)
            continue
        name, (drain, gate, source, body), model, parameters = mos
        key = (model, gate, body, frozenset((drain, source)), round(value(parameters["l"]) * 1e9))
        sums = {
            "w": value(parameters["w"]),
            "ng": value(parameters.get("ng", "1")),
            "as": value(parameters.get("as", "0")),
            "ad": value(parameters.get("ad", "0")),
            "ps": value(parameters.get("ps", "0")),
            "pd": value(parameters.get("pd", "0")),
        }
        if key not in groups:
            order.append(key)
            groups[key] = [name, (drain, gate, source, body), model, parameters, sums]
            continue
        first = groups[key]
        swapped = first[1][0] != drain
        total = first[4]
        total["w"] += sums["w"]
        total["ng"] += sums["ng"]
        total["as"] += sums["ad" if swapped else "as"]
        total["ad"] += sums["as" if swapped else "ad"]
        total["ps"] += sums["pd" if swapped else "ps"]
        total["pd"] += sums["ps" if swapped else "pd"]
    if inside:
        raise ExtractedError("subcircuit without .ends")
    return "\n".join(lines) + "\n"


def plates(text, cell, ground="vss"):
    """{net: (capacitance to ground, [(MIM, w, l)])} for each MIM bottom-plate net of a subcircuit.

    The capacitance sums the capacitor cards (C, or the kit's cparasitic) between that net and
    ground; a bottom plate on ground itself is left out. Fails on a missing subcircuit, a
    capacitor without a value or a MIM without nodes.
    """
    inside, found, capacitors, bottoms = False, False, [], {}
    for card in cards(text):
        fields = card.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            found = found or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("c"):
            if len(fields) < 4:
                raise ExtractedError(f"{fields[0]}: capacitor without a value")
            capacitors.append((fields[1], fields[2], value(fields[3])))
        elif head.startswith("x") and "cparasitic" in fields:
            given = [field for field in fields if field.lower().startswith("c=")]
            if fields.index("cparasitic") != 3 or len(given) != 1:
                raise ExtractedError(f"{fields[0]}: cparasitic without two nodes and c=")
            capacitors.append((fields[1], fields[2], value(given[0][2:])))
        elif head.startswith("x") and "cap_cmim" in fields:
            if fields.index("cap_cmim") != 3:
                raise ExtractedError(f"{fields[0]}: cap_cmim without its two plates")
            sizes = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
            if "w" not in sizes or "l" not in sizes:
                raise ExtractedError(f"{fields[0]}: cap_cmim without w and l")
            if fields[2] != ground:
                bottoms.setdefault(fields[2], []).append((fields[0], value(sizes["w"]), value(sizes["l"])))
    if not found:
        raise ExtractedError(f"no subcircuit {cell}")
    result = {}
    for net, mims in bottoms.items():
        total = sum(farad for first, second, farad in capacitors if {first, second} == {net, ground})
        result[net] = (total, mims)
    return result


def device_card(name, nodes, model, parameters, sums):
    others = " ".join(f"{key}={text}" for key, text in parameters.items() if key not in SUMMED and key != "l")
    card = (f"{name} {' '.join(nodes)} {model} w={sums['w'] * 1e6:.6g}u l={parameters['l']} "
            f"ng={int(round(sums['ng']))} as={sums['as'] * 1e12:.6g}p ad={sums['ad'] * 1e12:.6g}p "
            f"ps={sums['ps'] * 1e6:.6g}u pd={sums['pd'] * 1e6:.6g}u")
    return f"{card} {others}".rstrip()


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        print("usage: python3 -m microcanceller.extracted MAGIC.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = map(Path, arguments)
    if not source.is_file():
        print(f"error: missing {source}", file=sys.stderr)
        return 1
    try:
        merged = merge(source.read_text())
    except ExtractedError as exc:
        print(f"error: {source}: {exc}", file=sys.stderr)
        return 1
    target.write_text(f"* {source.name} with the fingers of each MOS merged\n" + merged)
    before = sum(1 for card in cards(source.read_text()) if parse_mos(card))
    after = sum(1 for card in cards(merged) if parse_mos(card))
    print(f"wrote {target}: {before} MOS fingers as {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
