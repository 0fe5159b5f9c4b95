"""Write the README's table of results from the values that signoff leaves.

Usage: python3 scripts/results_table.py README CONFIG=VALUES_CSV [CONFIG=VALUES_CSV ...]

VALUES_CSV is spec/values.csv of a whole signoff run of CONFIG (one line per
row and corner, with the netlist kind). The rows' limits and benches come from
the configuration and the locked limits file it includes; the pending list
marks the rows not met yet. The locked rows come first, then the project's own. The table replaces what stands between the markers
'<!-- results begin -->' and '<!-- results end -->' in README.

For each row the table gives the figure of the corner nearest its limit (the
least for a lower limit, the greatest for an upper one, the one farthest from
the middle for a window), that corner, the netlist kind and the bench deck
that made it. A row with no value in VALUES_CSV is an error: a table that
leaves rows out is never written.

The model, logic and flow benches are named by what they simulate: the model
fitted on the transistors, the RTL around the model, and the routed logic block.
The netlist column of values.csv reads "schematic" for every run of a
configuration of kind models, even where [[cell]] entries give cells a layout
and those cells are simulated as extracted. The table names such runs by the
cells that were extracted ("half_n, half_p extracted; rest schematic"). For a
configuration of kind analog it reads "layout", which the table gives as the
drawn cells extracted.
"""

import csv
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"
PENDING = Path("signoff/pending")


def load_rows(config_path):
    config = tomllib.loads(config_path.read_text())
    limits = tomllib.loads((config_path.parent.parent / config["include"]).read_text())
    decks = {bench["name"]: bench.get("deck", bench.get("command", "")) for bench in config.get("bench", [])}
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    library = config.get("library", {})
    if library.get("layout"):
        drawn += library.get("cells", [])
    return limits["spec"] + config.get("spec", []), decks, drawn


def pending_rows(path, config_name):
    rows = set()
    if not path.exists():
        return rows
    for line in path.read_text().splitlines():
        key = line.split("#", 1)[0].split(None, 1)
        if not key:
            continue
        parts = key[0].split(":")
        if len(parts) >= 3 and parts[1] == "spec" and parts[0] == config_name:
            rows.add(parts[2])
        elif len(parts) == 1:
            # stretch rows gate nothing, so they stand under keys of the project's own
            rows.add(parts[0])
    return rows


def read_values(values_path, program):
    """Row name to a list of (value, where, netlist) from signoff's values.csv."""
    values = {}
    with values_path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                number = float(record["value"])
            except (TypeError, ValueError):
                sys.exit(f"{program}: row {record.get('row')} at {record.get('where')} has no number")
            values.setdefault(record["row"], []).append((number, record["where"], record["netlist"]))
    return values


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}".strip()
    if "min" in spec:
        return f">= {spec['min']:g} {unit}".strip()
    return f"<= {spec['max']:g} {unit}".strip()


def within(spec, values):
    """True when every value of the row lies inside its limits."""
    return all(
        ("min" not in spec or number >= spec["min"]) and ("max" not in spec or number <= spec["max"])
        for number, _, _ in values
    )


def worst(spec, values):
    """The (value, where, netlist) of the corner nearest the row's limit."""
    if "min" in spec and "max" in spec:
        middle = 0.5 * (spec["min"] + spec["max"])
        return max(values, key=lambda item: abs(item[0] - middle))
    if "min" in spec:
        return min(values, key=lambda item: item[0])
    return max(values, key=lambda item: item[0])


def table_rows(config_path, values_path):
    if not values_path.exists():
        sys.exit(f"results_table: {values_path} is missing; run the whole sign-off first")
    specs, decks, drawn = load_rows(config_path)
    pending = pending_rows(PENDING, config_path.stem)

    values = read_values(values_path, "results_table")

    lines = []
    missing = []
    for spec in specs:
        name = spec["name"]
        bench = spec["figure"].split(".", 1)[0]
        deck = decks.get(bench)
        row_values = values.get(name)
        if not row_values:
            if deck is None:
                # no bench yet: the row is on the pending list as a part not built
                lines.append(f"| {name} | {limit_text(spec)} | not built | | | | pending |")
                continue
            missing.append(name)
            continue
        number, where, netlist = worst(spec, row_values)
        if bench == "model":
            netlist = "model, fitted on " + ", ".join(drawn) + " extracted; rest schematic"
        elif bench == "logic":
            netlist = "RTL in Icarus around the model"
        elif bench == "flow":
            netlist = "routed logic block"
        elif drawn and netlist == "schematic":
            netlist = ", ".join(drawn) + " extracted; rest schematic"
        elif drawn and netlist == "layout":
            netlist = ", ".join(drawn) + " extracted"
        kind = "stretch, " if spec.get("stretch") else ""
        if within(spec, row_values):
            state = "met"
        elif name in pending:
            state = "unmet, pending"
        else:
            state = "unmet"
        if spec.get("samples") and "samples" not in where:
            where = f"{where}, worst of {spec['samples']} mismatch samples"
        lines.append(
            f"| {name} | {limit_text(spec)} | {number:.4g} {spec.get('unit', '')} | {where} | {netlist} |"
            f" {bench} ({deck}) | {kind}{state} |"
        )
    if missing:
        sys.exit(f"results_table: no value in {values_path} for rows " + ", ".join(missing))
    return lines


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: results_table.py README CONFIG=VALUES_CSV [CONFIG=VALUES_CSV ...]")
    readme_path = Path(argv[1])
    lines = [
        BEGIN,
        "<!-- generated by scripts/results_table.py (make results) from the values of the last"
        " whole signoff runs; do not edit by hand -->",
        "",
        "| Row | Limit | Figure | Corner | Netlist | Run | State |",
        "|---|---|---|---|---|---|---|",
    ]
    for pair in argv[2:]:
        config, separator, values = pair.partition("=")
        if not separator:
            sys.exit(f"results_table: '{pair}' is not of the form CONFIG=VALUES_CSV")
        lines += table_rows(Path(config), Path(values))
    lines.append("")
    lines.append(END)

    text = readme_path.read_text()
    if BEGIN not in text or END not in text:
        sys.exit(f"results_table: {readme_path} lacks the results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme_path.write_text(head + "\n".join(lines) + tail)


if __name__ == "__main__":
    main(sys.argv)
