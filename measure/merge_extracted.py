import argparse
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from measure import spice

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
AREA_KEYS = ("ad", "as", "pd", "ps")
SIZE_TOLERANCE = 0.01                        # the LVS size tolerance


class NetlistError(ValueError):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    params: dict = field(default_factory=dict)
    text: str = ""


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list


def value(text):
    return spice.number(text, NetlistError)


def engineering(number):
    if number == 0:
        return "0"
    for suffix, scale in (("", 1.0), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)):
        if abs(number) >= scale * 0.9999999:
            return f"{number / scale:.6g}{suffix}"
    return f"{number:.6g}"


def parse_instance(line):
    words = line.split()
    name = words[0]
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    positional = words[1:first]
    params = {}
    for word in words[first:]:
        key, equals, text = word.partition("=")
        if not equals or not key or not text:
            raise NetlistError(f"{name}: garbled parameter {word!r}")
        params[key.lower()] = text
    kind = name[0].lower()
    if kind == "x":
        if len(positional) < 2:
            raise NetlistError(f"{name}: no nodes or no model")
        return Element(name, positional[:-1], positional[-1].lower(), params, line)
    if kind in "cr":
        if len(positional) != 3:
            raise NetlistError(f"{name}: expected two nodes and a value")
        value(positional[2])
        return Element(name, positional[:2], "", params, line)
    if kind == "m":
        raise NetlistError(f"{name}: bare MOS models are not expected, only the kit's subcircuits")
    raise NetlistError(f"{name}: element type not handled")


def read_subcircuit(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from error
    found = None
    for line in spice.logical_lines(text, NetlistError):
        lower = line.lower()
        if lower.startswith(".subckt"):
            words = line.split()
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt with no name")
            if words[1].lower() == cell.lower():
                found = Subcircuit(words[1], [w for w in words[2:] if "=" not in w], [])
            continue
        if lower.startswith(".ends"):
            if found is not None:
                return found
            continue
        if found is None or lower.startswith("."):
            continue
        found.elements.append(parse_instance(line))
    if found is None:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    raise NetlistError(f"{path}: subcircuit {cell} has no .ends")


def is_mos(element):
    return element.name[0].lower() == "x" and element.model in MOS_MODELS


def mos_size(element, key, default=None):
    if key in element.params:
        return value(element.params[key])
    if default is None:
        raise NetlistError(f"{element.name}: no {key}")
    return default


def group_key(element):
    if len(element.nodes) != 4:
        raise NetlistError(f"{element.name}: a MOS needs four nodes")
    drain, gate, source, bulk = (node.lower() for node in element.nodes)
    length = round(mos_size(element, "l") * 1e9)
    return (element.model, length, frozenset((drain, source)), gate, bulk)


def merge(schematic, extracted):
    """One device for every schematic MOS, from the parallel fingers that the extraction gave."""
    wanted = defaultdict(list)
    for element in schematic.elements:
        if is_mos(element):
            wanted[group_key(element)].append(element)

    # Magic writes one device a finger and never ng, so an ng here is a netlist that was
    # merged already, such as the project's own one that signoff extract copies back.
    fingers = defaultdict(list)
    for element in extracted.elements:
        if is_mos(element):
            if mos_size(element, "ng", 1.0) != 1:
                raise NetlistError(f"{element.name}: ng={element.params['ng']}, so the input is not one device a finger")
            fingers[group_key(element)].append(element)

    merged = []
    for key, pieces in fingers.items():
        model, _, terminals, gate, bulk = key
        if key not in wanted:
            if len(terminals) != 1:
                names = ", ".join(piece.name for piece in pieces[:3])
                raise NetlistError(f"extracted {model} on {sorted(terminals)} gate {gate} has no schematic device ({names})")
            merged.append(dummy(pieces))
            continue
        merged.extend(split_like(wanted.pop(key), pieces))

    if wanted:
        missing = ", ".join(element.name for elements in wanted.values() for element in elements)
        raise NetlistError(f"schematic devices with nothing extracted: {missing}")
    return merged


def split_like(devices, pieces):
    drain = devices[0].nodes[0].lower()
    total_width = sum(mos_size(piece, "w") * mos_size(piece, "m", 1.0) for piece in pieces)
    wanted_width = sum(mos_size(device, "w") * mos_size(device, "m", 1.0) for device in devices)
    if abs(total_width - wanted_width) > SIZE_TOLERANCE * wanted_width:
        raise NetlistError(f"{devices[0].name}: extracted width {engineering(total_width)}m "
                           f"against {engineering(wanted_width)}m in the schematic")

    # drain-side and source-side areas follow each finger's own orientation
    totals = dict.fromkeys(AREA_KEYS, 0.0)
    for piece in pieces:
        count = mos_size(piece, "m", 1.0)
        flipped = piece.nodes[0].lower() != drain
        for key in AREA_KEYS:
            side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if flipped else key
            totals[key] += mos_size(piece, side, 0.0) * count

    extra = {key: text for key, text in pieces[0].params.items() if key not in ("w", "l", "ng", "m") + AREA_KEYS}
    out = []
    for device in devices:
        count = mos_size(device, "m", 1.0)
        share = mos_size(device, "w") * count / wanted_width
        params = {"w": engineering(total_width * share / count),
                  "l": pieces[0].params["l"],
                  "ng": device.params.get("ng", "1")}
        if count != 1:
            params["m"] = f"{count:g}"
        if any(totals.values()):
            for key in AREA_KEYS:
                params[key] = engineering(totals[key] * share / count)
        params.update(extra)
        out.append(Element(device.name, list(device.nodes), device.model, params))
    return out


def dummy(pieces):
    width = sum(mos_size(piece, "w") * mos_size(piece, "m", 1.0) for piece in pieces)
    fingers = sum(int(mos_size(piece, "ng", 1.0) * mos_size(piece, "m", 1.0)) for piece in pieces)
    params = {"w": engineering(width), "l": pieces[0].params["l"], "ng": str(fingers)}
    for key in AREA_KEYS:
        params[key] = engineering(sum(mos_size(piece, key, 0.0) * mos_size(piece, "m", 1.0) for piece in pieces))
    params.update({key: text for key, text in pieces[0].params.items() if key not in params and key != "m"})
    return Element(pieces[0].name, list(pieces[0].nodes), pieces[0].model, params)


def element_line(element):
    params = " ".join(f"{key}={text}" for key, text in element.params.items())
    return f"{element.name} {' '.join(element.nodes)} {element.model} {params}".rstrip()


def capacitance(subcircuit):
    plain = [element for element in subcircuit.elements if element.name[0].lower() == "c"]
    total = sum(value(element.text.split()[3]) for element in plain)
    mims = sum(1 for element in subcircuit.elements if element.model in ("cap_cmim", "cap_rfcmim"))
    return len(plain), total, mims


def counts(subcircuit):
    mos = sum(1 for element in subcircuit.elements if is_mos(element))
    plain, total, mims = capacitance(subcircuit)
    return {"mos": mos, "capacitors": plain, "capacitance": total, "mims": mims}


def write(path, extracted, merged):
    lines = [f"* {extracted.name}, extracted, parallel fingers merged",
             f".subckt {extracted.name} {' '.join(extracted.ports)}"]
    lines += [element_line(element) for element in merged]
    lines += [element.text for element in extracted.elements if not is_mos(element)]
    lines.append(f".ends {extracted.name}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.merge_extracted")
    parser.add_argument("extracted", help="flat netlist written by signoff extract")
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        schematic = read_subcircuit(args.schematic, args.cell)
        extracted = read_subcircuit(args.extracted, args.cell)
        if [port.lower() for port in extracted.ports] != [port.lower() for port in schematic.ports]:
            raise NetlistError("the extracted ports differ from the schematic's")
        merged = merge(schematic, extracted)
        write(args.output, extracted, merged)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    before, after, reference = counts(extracted), counts(read_subcircuit(args.output, args.cell)), counts(schematic)
    print(f"{'':12}{'schematic':>12}{'extracted':>12}{'merged':>12}")
    print(f"{'MOS':12}{reference['mos']:>12}{before['mos']:>12}{after['mos']:>12}")
    print(f"{'MIM':12}{reference['mims']:>12}{before['mims']:>12}{after['mims']:>12}")
    print(f"{'C elements':12}{reference['capacitors']:>12}{before['capacitors']:>12}{after['capacitors']:>12}")
    print(f"{'C total fF':12}{reference['capacitance'] * 1e15:>12.1f}{before['capacitance'] * 1e15:>12.1f}"
          f"{after['capacitance'] * 1e15:>12.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
