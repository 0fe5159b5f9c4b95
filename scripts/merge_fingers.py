#!/usr/bin/env python3
"""Write the benches' netlist of a drawn core cell from Magic's flat extraction.

Magic writes every finger of the drawn core as its own transistor (854 in the two
halves), and each transient or sweep then evaluates every one of them. The core is
extracted capacitance-only, so the fingers of one device share their four nets, and
fingers with the same nets, model and geometry (w, l, ad, as, pd, ps) are exactly one
device of m of them: ngspice's instance multiplier m scales the current and every
charge, and the kit's mismatch term, which divides by sqrt(l * w * mult), is given
mult = m, so one merged instance has the spread of its m fingers averaged. Drain and
source are put in one order (with their areas and perimeters), since the kit's MOS
model is symmetric.

Every capacitor is kept as Magic wrote it. The subcircuit takes the cell's name and
the schematic's port order, and Magic's unnamed nets (a_X_Y#) lose the '#'.

usage: merge_fingers.py MAGIC.spice SCHEMATIC.spice CELL OUT.spice
"""
import re
import sys

UNNAMED = re.compile(r"^a_(\d+)_(\d+)#$")


def schematic_ports(path, cell):
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
                return fields[2:]
    raise SystemExit(f"merge_fingers: no .subckt {cell} in {path}")


def net(name, taken):
    match = UNNAMED.match(name)
    if not match:
        return name
    renamed = f"a_{match.group(1)}_{match.group(2)}"
    if renamed in taken:
        raise SystemExit(f"merge_fingers: {name} would take the name of the net {renamed}")
    return renamed


def fet_key(fields):
    """Nets, model and sorted parameters of one transistor line, drain and source in order."""
    drain, gate, source, body, model = fields[1:6]
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise SystemExit(f"merge_fingers: unparsed parameter '{item}' in: {' '.join(fields)}")
        name, value = item.split("=", 1)
        params[name.lower()] = value
    if "m" in params or "mult" in params:
        raise SystemExit(f"merge_fingers: a multiplier already stands in: {' '.join(fields)}")
    for name in ("w", "l", "ad", "as", "pd", "ps"):
        if name not in params:
            raise SystemExit(f"merge_fingers: no {name} in: {' '.join(fields)}")
    if (source, params["as"], params["ps"]) < (drain, params["ad"], params["pd"]):
        drain, source = source, drain
        params["ad"], params["as"] = params["as"], params["ad"]
        params["pd"], params["ps"] = params["ps"], params["pd"]
    return (drain, gate, source, body, model, tuple(sorted(params.items())))


def main(magic_path, schematic_path, cell, out_path):
    lines = []
    with open(magic_path) as handle:
        for line in handle:
            # Magic's trailing comments ($ **FLOATING) go, continuation lines join
            line = line.split("$", 1)[0].rstrip()
            if line.startswith("+"):
                if not lines:
                    raise SystemExit(f"merge_fingers: {magic_path} starts with a continuation line")
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    subckts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(subckts) != 1 or len(ends) != 1 or ends[0] < subckts[0]:
        raise SystemExit(f"merge_fingers: {magic_path} does not hold one flat subcircuit")
    ports = lines[subckts[0]].split()[2:]
    wanted = schematic_ports(schematic_path, cell)
    if sorted(ports) != sorted(wanted):
        raise SystemExit(f"merge_fingers: {magic_path} has the ports {' '.join(ports)},"
                         f" the schematic {' '.join(wanted)}")
    body = [line.split() for line in lines[subckts[0] + 1:ends[0]] if line.strip()]
    taken = {name for fields in body for name in fields[1:] if "=" not in name}

    devices = []  # merged transistors and other lines, in Magic's order
    groups = {}
    fingers = 0
    for fields in body:
        if fields[0].startswith("*"):
            continue
        if fields[0][0] in "Cc":
            fields = [fields[0], net(fields[1], taken), net(fields[2], taken)] + fields[3:]
            devices.append(" ".join(fields))
        elif fields[0][0] in "Xx" and len(fields) > 5 and "fet" in fields[5]:
            fields = [fields[0]] + [net(name, taken) for name in fields[1:5]] + fields[5:]
            key = fet_key(fields)
            fingers += 1
            if key in groups:
                devices[groups[key]][1] += 1
            else:
                groups[key] = len(devices)
                devices.append([fields[0], 1, key])
        elif fields[0][0] in "Xx":
            # resistors and MIM capacitors: every terminal before the model's name
            model = next(index for index, item in enumerate(fields) if item.startswith("sky130_"))
            fields = [fields[0]] + [net(name, taken) for name in fields[1:model]] + fields[model:]
            devices.append(" ".join(fields))
        else:
            raise SystemExit(f"merge_fingers: card not handled: {' '.join(fields)}")
    if fingers == 0:
        raise SystemExit(f"merge_fingers: no transistor in {magic_path}")

    with open(out_path, "w") as handle:
        handle.write(f"* {cell}: generated by scripts/merge_fingers.py from Magic's extraction"
                     f" ({magic_path}), {fingers} fingers in {len(groups)} transistors\n")
        handle.write(f".subckt {cell} {' '.join(wanted)}\n")
        for item in devices:
            if isinstance(item, str):
                handle.write(item + "\n")
                continue
            name, count, (drain, gate, source, body_net, model, params) = item
            text = " ".join(f"{key}={value}" for key, value in params)
            multiplier = f" mult={count} m={count}" if count > 1 else ""
            handle.write(f"{name} {drain} {gate} {source} {body_net} {model} {text}{multiplier}\n")
        handle.write(f".ends {cell}\n")
    print(f"{out_path}: {fingers} fingers in {len(groups)} transistors")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
