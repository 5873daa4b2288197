import re
import sys
from collections import defaultdict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    number, suffix = match.groups()
    suffix = suffix.lower()
    if suffix in ("", "meg"):
        return float(number) * (1e6 if suffix == "meg" else 1.0)
    if suffix[0] not in SCALE:
        raise NetlistError(f"unknown unit suffix: {text}")
    return float(number) * SCALE[suffix[0]]


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def parse_device(line):
    words = line.split()
    if len(words) < 6 or words[5] not in MOS_MODELS:
        raise NetlistError(f"not a MOS device of the kit: {line}")
    name, drain, gate, source, bulk, model = words[:6]
    params = {}
    for word in words[6:]:
        key, sep, text = word.partition("=")
        if not sep:
            raise NetlistError(f"parameter without a value: {line}")
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"device without {key}: {line}")
    return dict(name=name, drain=drain, gate=gate, source=source, bulk=bulk, model=model, params=params, line=line)


# fingers in parallel share model, gate, bulk, length, multiplier and the pair of diffusion nets in either order
def group_key(device):
    others = tuple(sorted((k, v) for k, v in device["params"].items() if k not in ("w", "ad", "as", "pd", "ps", "ng")))
    diffusion = tuple(sorted((device["drain"], device["source"])))
    return device["model"], device["gate"], device["bulk"], diffusion, value(device["params"]["l"]), others


def junctions(devices, net):
    area = perimeter = 0.0
    for device in devices:
        params = device["params"]
        if device["drain"] == net:
            area += value(params.get("ad", "0"))
            perimeter += value(params.get("pd", "0"))
        if device["source"] == net:
            area += value(params.get("as", "0"))
            perimeter += value(params.get("ps", "0"))
    return area, perimeter


def total(devices, key):
    return sum(value(device["params"].get(key, "0")) for device in devices)


def merged(devices):
    first = devices[0]
    if len(devices) == 1:
        return first["line"]
    drain, source = first["drain"], first["source"]
    fingers = sum(int(value(device["params"].get("ng", "1"))) for device in devices)
    width = total(devices, "w")

    # each finger's junction goes to the net that it lies on, whichever terminal names that net
    if drain == source:
        drain_area, drain_perimeter = total(devices, "ad"), total(devices, "pd")
        source_area, source_perimeter = total(devices, "as"), total(devices, "ps")
    else:
        drain_area, drain_perimeter = junctions(devices, drain)
        source_area, source_perimeter = junctions(devices, source)

    # the kit's model computes its own junctions when as is zero
    if source_area <= 0 or drain_area <= 0:
        raise NetlistError(f"merged fingers of {first['name']} have no junction area on one side")

    kept = [f"{k}={v}" for k, v in first["params"].items() if k not in ("w", "ad", "as", "pd", "ps", "ng")]
    fields = [first["name"], drain, first["gate"], source, first["bulk"], first["model"],
              f"w={width:.6g}", f"ng={fingers}",
              f"ad={drain_area:.6g}", f"as={source_area:.6g}", f"pd={drain_perimeter:.6g}", f"ps={source_perimeter:.6g}"]
    return " ".join(fields + kept)


def merge(text):
    out = []
    groups = defaultdict(list)
    order = []
    inside = False
    for line in joined_lines(text):
        word = line.split()[0].lower() if line.split() else ""
        if not word or word.startswith("*"):
            out.append(line)
        elif word == ".subckt":
            if inside:
                raise NetlistError("nested .subckt")
            inside = True
            out.append(line)
        elif word == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            out.extend(merged(groups[key]) for key in order)
            out.append(line)
            groups.clear()
            order.clear()
            inside = False
        elif word.startswith("x") and inside:
            device = parse_device(line)
            key = group_key(device)
            if key not in groups:
                order.append(key)
            groups[key].append(device)
        elif word.startswith("c") and inside and len(line.split()) == 4:
            value(line.split()[3])
            out.append(line)
        else:
            raise NetlistError(f"unparsed line: {line}")
    if inside:
        raise NetlistError("the netlist ends inside a .subckt")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as source:
            text = source.read()
        result = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as target:
        target.write("* generated by layout/merge_fingers.py from " + argv[1] + "\n" + result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
