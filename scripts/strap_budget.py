"""Resistance of each 8 mA path of the drawn output mirrors, from the finger's local
interconnect to the pin, against the 0.3 ohm budget of design review R8.

The layout script records every strap and via array of these paths as it draws them
(build/layout/CELL_straps.tsv). Sheet and contact resistances are read from the kit's
ngspice model library, interconnect corners: the typical corner and the high-resistance,
low-capacitance corner, and both are judged.
"""

import argparse
import csv
import os
import re
import sys

LIMIT_OHM = 0.3

# recorded layer -> kit parameter (ohm per square, or ohm per cut)
PARAMETER = {
    "m1": "rm1", "m2": "rm2", "m3": "rm3", "m4": "rm4", "m5": "rm5",
    "mcon": "rcl1", "via1": "rcvia", "via2": "rcvia2", "via3": "rcvia3", "via4": "rcvia4",
}
CORNERS = {
    "typical": "res_typical__cap_typical.spice",
    "high": "res_high__cap_low.spice",
}


def kit_values(pdk_root, corner):
    path = os.path.join(pdk_root, "sky130A", "libs.tech", "ngspice", "r+c", CORNERS[corner])
    with open(path) as handle:
        text = handle.read()
    values = {}
    for name in PARAMETER.values():
        match = re.search(rf"^\+\s*{name}\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
        if not match:
            raise ValueError(f"{name} not found in the kit's {corner} interconnect corner")
        values[name] = float(match.group(1))
    return values


def element_ohm(row, values):
    """Share of the 8 mA times the element's resistance, over its parallel count."""
    rho = values[PARAMETER[row["layer"]]]
    parallel = float(row["parallel"])
    share = float(row["share"])
    if row["length"] == "-":
        ohm = rho
    else:
        ohm = rho * float(row["length"]) / float(row["width"])
        if row["uniform"] == "1":
            ohm /= 2.0
    return share * ohm / parallel


def read_straps(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle, delimiter="\t"))
    need = {"path", "element", "layer", "parallel", "length", "width", "share", "uniform"}
    if not rows or not need <= set(rows[0]):
        raise ValueError(f"{path}: no strap records")
    for row in rows:
        if row["layer"] not in PARAMETER:
            raise ValueError(f"{path}: unknown layer {row['layer']}")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="+", help="cell names, e.g. half_n half_p")
    parser.add_argument("--dir", default="build/layout")
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("strap_budget: PDK_ROOT is not set", file=sys.stderr)
        return 2
    try:
        corners = {name: kit_values(pdk_root, name) for name in CORNERS}
    except (OSError, ValueError) as error:
        print(f"strap_budget: {error}", file=sys.stderr)
        return 2

    missed = False
    print(f"{'cell':8} {'path':5} {'element':8} {'layer':6} {'typical':>9} {'high':>9}  (ohm)")
    for cell in args.cells:
        try:
            rows = read_straps(os.path.join(args.dir, f"{cell}_straps.tsv"))
        except (OSError, ValueError) as error:
            print(f"strap_budget: {error}", file=sys.stderr)
            return 2
        paths = {}
        for row in rows:
            typical = element_ohm(row, corners["typical"])
            high = element_ohm(row, corners["high"])
            print(f"{cell:8} {row['path']:5} {row['element']:8} {row['layer']:6} {typical:9.4f} {high:9.4f}")
            total = paths.setdefault(row["path"], [0.0, 0.0])
            total[0] += typical
            total[1] += high
        for name, (typical, high) in paths.items():
            verdict = "ok" if max(typical, high) <= LIMIT_OHM else "MISS"
            missed |= max(typical, high) > LIMIT_OHM
            print(f"{cell:8} {name:5} {'total':8} {'':6} {typical:9.4f} {high:9.4f}  "
                  f"limit {LIMIT_OHM} {verdict}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
