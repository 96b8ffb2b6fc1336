"""Magic's extraction of a drawn cell with its parallel fingers gathered into the schematic's instances.

Magic writes every finger as a device of its own, which makes the whole-channel runs ten times
slower and gives each finger its own gate resistance. Fingers with the same model, terminals,
length and finger width are merged back into as many instances as the schematic has of them,
with their junction areas summed. Wiring capacitors and resistors are kept as they are.
"""

import collections
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
PARAM = re.compile(r"(\w+)=(\S+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def group_key(model, drain, gate, source, bulk, params):
    ng = int(number(params.get("ng", "1")))
    finger = number(params["w"]) / ng
    return model, gate, bulk, tuple(sorted((drain, source))), round(number(params["l"]) * 1e9), round(finger * 1e9)


def schematic_instances(cell):
    """Instances of each group in the schematic, with their finger counts, names and drains."""
    counts = collections.defaultdict(list)
    names = collections.defaultdict(list)
    inside = False
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        fields = line.split(";")[0].split("$")[0].split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and fields[1] == cell:
            inside = True
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "Xx" and len(fields) > 5 and MOS.match(fields[5]):
            params = dict(PARAM.findall(" ".join(fields[6:])))
            key = group_key(fields[5], *fields[1:5], params)
            counts[key].append(int(number(params.get("ng", "1"))))
            names[key].append((fields[0], fields[1]))
    return counts, names


def straight(line):
    """A bent rppd as the straight resistor of the same effective length in the kit's model.

    The model's bend term makes the operating point at ss_cold fail to converge, where the same
    resistance drawn straight converges at once.
    """
    fields = line.split()
    params = dict(PARAM.findall(line))
    bends = int(number(params.get("b", "0")))
    if len(fields) < 5 or fields[4] != "rppd" or bends == 0:
        return line
    width, length = number(params["w"]), number(params["l"])
    length = (bends + 1) * length + (2 / 1.85 * width + number(params.get("ps", "0.18u"))) * bends
    return " ".join(fields[:5]) + f" w={width * 1e6:.4g}u l={length * 1e6:.4f}u"


def live(lines, devices):
    """The lines without the nets that only dropped dummies touched: their 1e15 ohm ties and their wiring."""
    used = set()
    for line in devices + [line for line in lines if line]:
        fields = line.split()
        if fields and fields[0][0] in "Xx":
            used.update(field for field in fields[1:] if "=" not in field)
        elif fields and fields[0].lower() == ".subckt":
            used.update(fields[2:])
    kept = []
    for line in lines:
        fields = line.split() if line else []
        if fields and fields[0].startswith("Rfloat"):
            continue
        if fields and fields[0][0] in "Cc" and not set(fields[1:3]) <= used:
            continue
        kept.append(straight(line) if line else line)
    return kept


def merge(cell, source, target):
    wanted, names = schematic_instances(cell)
    groups = collections.OrderedDict()
    lines = []
    for line in Path(source).read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) > 5 and MOS.match(fields[5]):
            params = dict(PARAM.findall(" ".join(fields[6:])))
            drain, gate, source_net, bulk = fields[1:5]
            if drain == source_net:
                continue  # a shorted dummy carries nothing
            key = group_key(fields[5], drain, gate, source_net, bulk, params)
            near, far = key[3]
            areas = {near: [0.0, 0.0], far: [0.0, 0.0]}
            areas[drain][0] += number(params["ad"])
            areas[drain][1] += number(params["pd"])
            areas[source_net][0] += number(params["as"])
            areas[source_net][1] += number(params["ps"])
            group = groups.setdefault(key, {"fingers": 0, "area": collections.Counter(), "perimeter": collections.Counter()})
            group["fingers"] += int(number(params.get("ng", "1")))
            for net, (area, perimeter) in areas.items():
                group["area"][net] += area
                group["perimeter"][net] += perimeter
        elif line.startswith(".ends"):
            lines.append(None)
            lines.append(line)
        else:
            lines.append(line)

    devices = []
    for index, (key, group) in enumerate(groups.items()):
        model, gate, bulk, (near, far), length, finger = key
        split = wanted.get(key) or [group["fingers"]]
        if sum(split) != group["fingers"]:
            raise SystemExit(f"{cell}: {model} {near} {gate} {far} has {group['fingers']} fingers drawn"
                             f" and {sum(split)} in the schematic")
        for part, ng in enumerate(split):
            share = ng / group["fingers"]
            # The schematic's name and drain are kept, so the benches can probe the device's current.
            name, drain, source = f"Xm{index}_{part}", near, far
            if key in names:
                name, drain = names[key][part]
                source = far if drain == near else near
            devices.append(
                f"{name} {drain} {gate} {source} {bulk} {model} w={finger * ng:.0f}n l={length}n ng={ng}"
                f" ad={group['area'][drain] * share:.4e} pd={group['perimeter'][drain] * share:.4e}"
                f" as={group['area'][source] * share:.4e} ps={group['perimeter'][source] * share:.4e} pre_layout=0")
    text = "\n".join(item for line in live(lines, devices) for item in (devices if line is None else [line]))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(text + "\n")
    print(f"{cell}: {sum(group['fingers'] for group in groups.values())} fingers in {len(devices)} instances")


if __name__ == "__main__":
    for name in sys.argv[1:]:
        merge(name, ROOT / "build" / "extracted" / f"{name}.spice", ROOT / "build" / "merged" / f"{name}.spice")
