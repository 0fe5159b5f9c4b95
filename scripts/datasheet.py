"""Regenerate the datasheet's tables and curves from the last whole signoff runs.

Usage: python3 scripts/datasheet.py DATASHEET --run RUN_FOLDER [--record RECORD]

RUN_FOLDER is the build/signoff folder of a whole `signoff run` of both
configurations (spec/values.csv and each bench's run folders). The tables
replace what stands between '<!-- NAME begin -->' and '<!-- NAME end -->' in
DATASHEET, and the curves are written as PNG files beside it. A missing run
folder, data file or value is an error: nothing is written from part of a run.
"""

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from ragexc_measure import wrdata  # noqa: E402
import results_table  # noqa: E402
from results_table import load_rows  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
EXTRACTED = "half_n, half_p extracted; rest schematic"

# electrical characteristics: row, parameter, conditions, configuration
CHARACTERISTICS = [
    ("gain", "Current gain", "fitted over +-1 to +-8 mA out, 50 ohm to mid-supply", "ragexc"),
    ("function", "Output amplitude", "10 kHz, +-0.8 mA in, whole IP with its logic", "ragexc"),
    ("thd_8ma", "THD", "+-8 mA peak, 10 kHz, 1.62 V, harmonics 2 to 10", "ragexc"),
    ("thd_4ma", "THD (stretch)", "+-4 mA peak, 10 kHz, 1.62 V, harmonics 2 to 10", "ragexc"),
    ("thd_8ma_mismatch", "THD, 40 mismatch seeds", "+-8 mA peak, 10 kHz, 1.62 V, harmonics 2 to 10, ff_hot", "ragexc"),
    ("rout", "Output impedance", "quiescent, OUT within mid-supply +-0.3 V, least", "ragexc"),
    ("bandwidth", "-3 dB bandwidth", "quiescent, Norton input 1 Mohm || 2 pF", "ragexc"),
    ("core_bandwidth", "-3 dB bandwidth of the output branch", "mirror input to the 50 ohm load", "core"),
    ("pm_loop_a", "Phase margin, loop A", "output -8 to +8 mA in 1 mA steps, worst point", "ragexc"),
    ("pm_loop_b", "Phase margin, loop B", "output -8 to +8 mA in 1 mA steps, worst point", "ragexc"),
    ("iq", "Quiescent supply current", "no input, typical", "ragexc"),
    ("startup", "Start-up time", "VDD ramp 0 to full in 10 us, to 1 % of quiescent", "ragexc"),
    ("test_gain", "Test-mode gain against normal gain", "TEST_I = TEST_O = 1, ATEST ratio", "ragexc"),
    ("test_gain_mismatch", "Test-mode gain error, 40 mismatch seeds", "switches held, operating points", "ragexc"),
    ("c6_xin_rest", "Input rest voltage against VMID", "no input", "ragexc"),
    ("model_thd", "Model THD against transistor THD", "+-8 mA peak, 10 kHz, 1.62 V", "ragexc"),
]


# reading the run

def read_values(path):
    if not path.exists():
        sys.exit(f"datasheet: {path} is missing; run the whole sign-off first")
    table = results_table.read_values(path, "datasheet")
    return {row: [(where, number) for number, where, _ in items] for row, items in table.items()}


def corner_of(where):
    return where.split()[0].rstrip(",")


def bench_record(run, bench, corner, name):
    path = run / "ragexc" / "spec" / bench / corner / name
    if not path.exists():
        sys.exit(f"datasheet: {path} is missing")
    return wrdata.read(str(path))


def number(value, unit):
    if unit in ("%", "dB", "deg", "mV"):
        return f"{value:.2f}"
    return f"{value:.4g}"


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f">= {spec['min']:g}"
    return f"<= {spec['max']:g}"


# tables

def characteristics_table(run, specs):
    values = {
        "ragexc": read_values(run / "ragexc" / "spec" / "values.csv"),
        "core": read_values(run / "core" / "spec" / "values.csv"),
    }
    lines = [
        "| Parameter | Conditions | Min | Typ (tt) | Max | Unit | Limit | Run |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row, parameter, conditions, config in CHARACTERISTICS:
        spec = specs[config].get(row)
        if spec is None:
            sys.exit(f"datasheet: no row {row} in the {config} configuration")
        bench = spec["figure"].split(".", 1)[0]
        row_values = values[config].get(row)
        if not row_values:
            sys.exit(f"datasheet: no value for row {row} in the {config} run")
        unit = spec.get("unit", "")
        numbers = [value for _, value in row_values]
        typical = [value for where, value in row_values if corner_of(where) == "tt" and "sample" not in where]
        corners = sorted({corner_of(where) for where, _ in row_values})
        netlist = "extracted core" if config == "core" else EXTRACTED
        if bench == "model":
            netlist = "model against " + EXTRACTED
        samples = spec.get("samples")
        spread = f"{samples} seeds at {', '.join(corners)}" if samples else ", ".join(corners)
        lines.append(
            f"| {parameter} | {conditions} | {number(min(numbers), unit)} |"
            f" {number(typical[0], unit) if typical else ''} | {number(max(numbers), unit)} | {unit} |"
            f" {limit_text(spec)} | {bench} bench, {spread}; {netlist} |"
        )
    return lines


def device_area(path):
    """Summed gate area of the MOS devices, body area of the poly resistors and plate area of the
    MIM caps in a cell's schematic, in um2."""
    gates = resistors = caps = 0.0
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        sizes = dict(field.split("=", 1) for field in fields if "=" in field)
        model = next((field for field in fields if field.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        if "cap_mim" in model:
            caps += float(sizes["w"]) * float(sizes["l"])
        elif "res_high_po" in model:
            resistors += float(model.rsplit("_", 1)[1].replace("p", ".")) * float(sizes["l"])
        elif "fet" in model:
            gates += float(sizes["w"]) * float(sizes["l"])
    return gates + resistors, caps


def logic_die_area(report):
    if not report.exists():
        sys.exit(f"datasheet: {report} is missing (make logic writes it)")
    try:
        return float(json.loads(report.read_text())["finish__design__die__area"])
    except (ValueError, KeyError, TypeError):
        sys.exit(f"datasheet: {report} gives no die area")


def area_table(sizes_path, logic_area):
    """Drawn cells from their GDS, the rest estimated with the drawn cells' own footprint factor."""
    if not sizes_path.exists():
        sys.exit(f"datasheet: {sizes_path} is missing (make datasheet writes it from the GDS)")
    with sizes_path.open(newline="") as handle:
        drawn = {record["cell"]: (float(record["width_um"]), float(record["height_um"]))
                 for record in csv.DictReader(handle)}
    lines = ["| Block | Area (um2) | Source |", "|---|---|---|"]

    drawn_area = drawn_devices = 0.0
    for cell in ("half_n", "half_p"):
        if cell not in drawn:
            sys.exit(f"datasheet: {sizes_path} has no size for {cell}")
        width, height = drawn[cell]
        drawn_area += width * height
        drawn_devices += device_area(f"cells/{cell}.spice")[0]
        lines.append(f"| {cell} | {width * height:.0f} | drawn, {width:.1f} x {height:.1f} um (GDS of make layout) |")
    factor = drawn_area / drawn_devices

    estimate = 0.0
    for cell in ("input_ab", "bias", "test_path"):
        devices, caps = device_area(f"cells/{cell}.spice")
        # MIM caps sit over the devices, so a block takes the larger of the two
        area = max(devices * factor, caps * 1.2)
        estimate += area
        lines.append(f"| {cell} | {area:.0f} | estimate, {devices:.0f} um2 of devices times {factor:.2f} |")
    lines.append(f"| ragexc_ctrl | {logic_area:.0f} | routed block's die (OpenROAD flow) |")
    total = drawn_area + estimate + logic_area
    lines.append(f"| whole IP | {total:.0f} | drawn plus estimates, before top-level wiring and pads |")
    return lines, factor


def test_levels_table(run):
    """ATEST readings of the testmode bench at each corner, from its log."""
    names = ("reading_s", "reading_r", "test_gain", "normal_gain", "test_gain_error_pct")
    lines = [
        "| Corner | V_S (mV) | V_R (mV) | G = 10 V_S / V_R | normal-mode gain | G against normal |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        path = run / "ragexc" / "spec" / "testmode" / corner / "run.log"
        if not path.exists():
            sys.exit(f"datasheet: {path} is missing")
        found = {}
        for line in path.read_text().splitlines():
            match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
            if match and match.group(1) in names:
                found[match.group(1)] = float(match.group(2))
        missing = [name for name in names if name not in found]
        if missing:
            sys.exit(f"datasheet: {path} lacks {', '.join(missing)}")
        lines.append(
            f"| {corner} | {found['reading_s'] * 1e3:.1f} | {found['reading_r'] * 1e3:.1f} |"
            f" {found['test_gain']:.3f} | {found['normal_gain']:.3f} | {found['test_gain_error_pct']:+.2f} % |"
        )
    lines += ["", "Readings from the testmode bench at each corner (whole IP with its logic, " + EXTRACTED + ")."]
    return lines


# curves

def plot_transfer(run, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5))
    for corner in CORNERS:
        record = bench_record(run, "transfer", corner, "transfer.txt")
        current_in = np.asarray(record.column("i-sweep"))
        current_out = np.asarray(record.column("i(vload)"))
        top.plot(current_in * 1e3, current_out * 1e3, color=COLOURS[corner], label=corner)
        keep = np.abs(current_in) >= 0.1e-3
        error = (current_out[keep] / (10 * current_in[keep]) - 1) * 100
        bottom.plot(current_out[keep] * 1e3, error, ".-", color=COLOURS[corner], label=corner)
    top.set_ylabel("output current (mA)")
    top.set_xlabel("input current (mA)")
    top.grid(True, alpha=0.3)
    top.legend(fontsize=8)
    bottom.set_xlabel("output current (mA)")
    bottom.set_ylabel("gain error against 10 A/A (%)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle("DC transfer (transfer bench, extracted core)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def plot_rout(run, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.8))
    for corner in CORNERS:
        record = bench_record(run, "rout", corner, "rout.txt")
        voltage = np.asarray(record.column("v-sweep"))
        current = np.asarray(record.column("i(vforce)"))
        slope = np.gradient(current, voltage)
        resistance = 1 / np.maximum(np.abs(slope), 1e-12) / 1e3
        axis.semilogy(voltage, resistance, color=COLOURS[corner], label=corner)
    axis.axhline(500, color="gray", ls="--", lw=1)
    axis.set_ylim(10, 1e5)
    axis.set_xlabel("OUT - mid-supply (V)")
    axis.set_ylabel("output impedance (kohm)")
    axis.set_title("Output impedance at quiescent (rout bench, extracted core)", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def plot_ac(run, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        record = bench_record(run, "ac", corner, "ac.txt")
        frequency = np.asarray(record.column("frequency"))
        top.semilogx(frequency, record.column("gain_db"), color=COLOURS[corner], label=corner)
        bottom.semilogx(frequency, np.unwrap(np.radians(record.column("phase_deg"))) * 180 / math.pi,
                        color=COLOURS[corner])
    top.set_ylabel("current gain (dB)")
    top.set_ylim(-20, 25)
    top.grid(True, which="both", alpha=0.3)
    top.legend(fontsize=8)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both", alpha=0.3)
    figure.suptitle("Small-signal response at quiescent (ac bench, extracted core)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


# writing

def replace_block(text, name, lines, source):
    begin, end = f"<!-- {name} begin -->", f"<!-- {name} end -->"
    if begin not in text or end not in text:
        sys.exit(f"datasheet: the datasheet lacks the markers of {name}")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    body = [begin, f"<!-- generated by scripts/datasheet.py (make datasheet) from {source}; do not edit by hand -->", ""]
    return head + "\n".join(body + lines + ["", end]) + tail


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("datasheet", type=Path)
    parser.add_argument("--run", type=Path, required=True, help="build/signoff folder of a whole run")
    parser.add_argument("--sizes", type=Path, default=Path("build/layout/cell_sizes.csv"),
                        help="drawn cells' sizes, from scripts/cell_size.py")
    parser.add_argument("--logic-report", type=Path, required=True,
                        help="the flow's final report (6_report.json) of the routed logic")
    parser.add_argument("--source", default=None, help="how the run is named in the generated notes")
    options = parser.parse_args()

    specs = {}
    for name in ("ragexc", "core"):
        rows, _, _ = load_rows(Path("signoff") / f"{name}.toml")
        specs[name] = {row["name"]: row for row in rows}

    source = options.source or f"the run in {options.run}"
    text = options.datasheet.read_text()
    text = replace_block(text, "characteristics", characteristics_table(options.run, specs), source)
    text = replace_block(text, "test-levels", test_levels_table(options.run), source)
    area_lines, _ = area_table(options.sizes, logic_die_area(options.logic_report))
    text = replace_block(text, "area", area_lines, "the drawn cells' GDS and the cells' schematics")

    folder = options.datasheet.parent
    plot_transfer(options.run, folder / "datasheet_transfer.png")
    plot_rout(options.run, folder / "datasheet_rout.png")
    plot_ac(options.run, folder / "datasheet_ac.png")
    options.datasheet.write_text(text)


if __name__ == "__main__":
    main()
