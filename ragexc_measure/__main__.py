"""Command line: python3 -m ragexc_measure {thd,impedance,gain,margin,logic} ..."""

import argparse
import glob
import math
import os
import re
import sys

import numpy as np

from . import MeasureError, gain, impedance, logic, margin, thd, wrdata

FIGURE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class Parser(argparse.ArgumentParser):
    # argparse prints a usage block before its error, and the testbench log wants one line
    def error(self, message):
        fail(message)


def fail(message):
    print(f"ragexc_measure: error: {message}", file=sys.stderr)
    sys.exit(2)


def figure_name(text):
    if not FIGURE_NAME.fullmatch(text):
        raise argparse.ArgumentTypeError(f"'{text}' is not a valid figure name")
    return text


def thd_job(text):
    file_name, separator, name = text.rpartition("=")
    if not separator or not file_name or not FIGURE_NAME.fullmatch(name):
        raise argparse.ArgumentTypeError(f"job '{text}' is not of the form FILE=FIGURE")
    return file_name, name


def measured(record, function, *arguments):
    try:
        return function(*arguments)
    except MeasureError as error:
        raise MeasureError(f"{record.path}: {error}") from None


# thd

def run_thd(options):
    figures, comments = [], []
    for file_name, name in options.jobs:
        record = wrdata.read(file_name)
        spectrum = measured(
            record,
            thd.measure,
            record.column(options.time),
            record.column(options.column),
            options.f0,
            options.periods,
            options.harmonics,
        )
        stem = name[:-3] if name.endswith("_db") else name
        figures.append((name, spectrum.thd_db, ".3f"))
        figures.append((f"{stem}_fundamental_ma", spectrum.fundamental * 1e3, ".4f"))
        levels = ", ".join(
            f"h{order} {level:.2f}"
            for order, level in enumerate(spectrum.harmonics_dbc, start=2)
        )
        comments.append(f"{name} harmonics in dBc: {levels}")
    return figures, comments


# impedance

def run_impedance(options):
    record = wrdata.read(options.file)
    voltage = record.column(options.sweep)
    current = record.column(options.current)
    rout_kohm = measured(record, impedance.output_resistance, voltage, current) / 1e3

    comments = [f"{options.sweep:>14} {'rout_kohm':>14}"]
    comments += [f"{v:14.8g} {r:14.6g}" for v, r in zip(voltage, rout_kohm)]

    # ends by voltage, so a sweep run downward gives the same figures
    low, high = (0, -1) if voltage[0] < voltage[-1] else (-1, 0)
    for label, index in (("low", low), ("high", high)):
        if math.isinf(rout_kohm[index]):
            fail(f"{record.path}: rout at the {label} end of the sweep is infinite (zero slope)")

    lowest = int(np.argmin(rout_kohm))
    figures = [
        (options.figure, rout_kohm[lowest], ".6g"),
        ("rout_low_end_kohm", rout_kohm[low], ".6g"),
        ("rout_high_end_kohm", rout_kohm[high], ".6g"),
        ("rout_min_at_v", voltage[lowest], ".8g"),
    ]
    # what else the record holds at the least point and at both ends (the level
    # shifts' headroom, say)
    for column in options.at_least:
        values = record.column(column)
        figures.append((f"{column}_at_min", values[lowest], ".6g"))
        figures.append((f"{column}_at_low_end", values[low], ".6g"))
        figures.append((f"{column}_at_high_end", values[high], ".6g"))
    return figures, comments


# gain

def run_gain(options):
    if options.ok_min > options.ok_max:
        fail(f"ok range [{options.ok_min:g}, {options.ok_max:g}] is empty")
    record = wrdata.read(options.file)
    result = measured(
        record,
        gain.fit,
        record.column(options.input),
        record.column(options.output),
        options.fit_min,
        options.fit_max,
    )
    inside = options.ok_min <= result.gain <= options.ok_max
    figures = [
        ("gain", result.gain, ".5f"),
        ("gain_ok", int(inside), "d"),
        ("gain_positive", result.gain_positive, ".5f"),
        ("gain_negative", result.gain_negative, ".5f"),
        ("offset_ua", result.offset * 1e6, ".4f"),
    ]
    return figures, []


# margin

def margin_job(text):
    name, separator, patterns = text.partition("=")
    if not separator or not FIGURE_NAME.fullmatch(name) or not patterns:
        raise argparse.ArgumentTypeError(f"job '{text}' is not of the form FIGURE=PATTERN[,PATTERN]")
    return name, patterns.split(",")


def run_margin(options):
    figures, comments = [], []
    for name, patterns in options.jobs:
        paths = []
        for pattern in patterns:
            matched = sorted(os.path.abspath(path) for path in glob.glob(wrdata.resolve(pattern)))
            if not matched:
                fail(f"{name}: no file matches {wrdata.resolve(pattern)}")
            paths += matched

        worst = None
        for path in paths:
            record = wrdata.read(path)
            found = measured(
                record,
                margin.crossings,
                record.column(options.frequency),
                record.column(options.gain),
                record.column(options.phase),
            )
            label = os.path.basename(path)
            if not found:
                comments.append(f"{name} {label}: loop gain below 0 dB everywhere, no crossover")
            for crossing in found:
                comments.append(
                    f"{name} {label}: crossover {crossing.frequency / 1e6:.4g} MHz, margin {crossing.margin_deg:.2f} deg"
                )
                if worst is None or crossing.margin_deg < worst[1].margin_deg:
                    worst = (label, crossing, record)

        if worst is None:
            fail(f"{name}: no loop in {len(paths)} files reaches 0 dB, nothing to judge")
        comments.append(f"{name} worst point {worst[0]} at {worst[1].frequency / 1e6:.4g} MHz")
        figures.append((name, worst[1].margin_deg, ".2f"))
        # the operating point of the worst crossing, from the record's constant columns
        for column in options.point_columns:
            values = worst[2].column(column)
            if np.ptp(values) != 0:
                fail(f"{worst[2].path}: column '{column}' is not constant, so it names no point")
            figures.append((f"{name}_worst_{column}", values[0], ".6g"))
    return figures, comments


# logic

def run_logic(options):
    if options.normal_from >= options.normal_to:
        fail(f"normal-mode window {options.normal_from:g} to {options.normal_to:g} s is empty")
    record = wrdata.read(options.file)
    end = record.column("time")[-1]
    if end < options.stop * (1 - 1e-6):
        fail(f"{record.path}: ends at {end:g} s, before {options.stop:g} s")
    report = measured(
        record,
        logic.check,
        record,
        options.pad_current,
        (options.normal_from, options.normal_to),
        options.phase_clocks,
        options.ratio,
        options.tolerance_pct,
    )
    comments = [f"FAIL {line}" for line in report.failures]
    figures = [("failures", len(report.failures), "d"), ("checks", report.checks, "d")]
    return figures + report.figures, comments


def build_parser():
    parser = Parser(prog="python3 -m ragexc_measure")
    commands = parser.add_subparsers(dest="command", required=True)

    thd_command = commands.add_parser("thd", help="THD of a transient record")
    thd_command.add_argument("--column", required=True)
    thd_command.add_argument("--time", default="time")
    thd_command.add_argument("--f0", type=float, default=10e3)
    thd_command.add_argument("--periods", type=int, required=True)
    thd_command.add_argument("--harmonics", type=int, default=10)
    thd_command.add_argument("jobs", nargs="+", type=thd_job, metavar="FILE=FIGURE")
    thd_command.set_defaults(run=run_thd)

    impedance_command = commands.add_parser("impedance", help="output resistance of a DC sweep")
    impedance_command.add_argument("--sweep", required=True)
    impedance_command.add_argument("--current", required=True)
    impedance_command.add_argument("--figure", type=figure_name, default="rout_min_kohm")
    impedance_command.add_argument(
        "--at-least",
        type=lambda text: [figure_name(part) for part in text.split(",")],
        default=[],
        help="columns printed at the least point and at both ends of the sweep, as COLUMN_at_min, COLUMN_at_low_end and COLUMN_at_high_end",
    )
    impedance_command.add_argument("file")
    impedance_command.set_defaults(run=run_impedance)

    gain_command = commands.add_parser("gain", help="current gain of a DC sweep")
    gain_command.add_argument("--input", required=True)
    gain_command.add_argument("--output", required=True)
    gain_command.add_argument("--fit-min", type=float, required=True)
    gain_command.add_argument("--fit-max", type=float, required=True)
    gain_command.add_argument("--ok-min", type=float, required=True)
    gain_command.add_argument("--ok-max", type=float, required=True)
    gain_command.add_argument("file")
    gain_command.set_defaults(run=run_gain)

    margin_command = commands.add_parser("margin", help="worst phase margin over loop-gain records")
    margin_command.add_argument("--frequency", default="frequency")
    margin_command.add_argument("--gain", default="gain_db")
    margin_command.add_argument("--phase", default="phase_deg")
    margin_command.add_argument(
        "--point-columns",
        type=lambda text: [figure_name(part) for part in text.split(",")],
        default=[],
        help="constant columns that name each record's operating point; printed for the worst one",
    )
    margin_command.add_argument("jobs", nargs="+", type=margin_job, metavar="FIGURE=PATTERN[,PATTERN]")
    margin_command.set_defaults(run=run_margin)

    logic_command = commands.add_parser("logic", help="checks of the test sequence on the logic bench's record")
    logic_command.add_argument("--pad-current", type=float, required=True)
    logic_command.add_argument("--normal-from", type=float, required=True)
    logic_command.add_argument("--normal-to", type=float, required=True)
    logic_command.add_argument("--stop", type=float, required=True, help="the transient's stop time")
    logic_command.add_argument("--phase-clocks", type=int, default=32)
    logic_command.add_argument("--ratio", type=float, default=10.0, help="R_ref over R_sense")
    logic_command.add_argument("--tolerance-pct", type=float, default=3.0)
    logic_command.add_argument("file")
    logic_command.set_defaults(run=run_logic)
    return parser


def main(argv=None):
    options = build_parser().parse_args(argv)
    try:
        figures, comments = options.run(options)
    except MeasureError as error:
        fail(str(error))
    except Exception as error:
        # the testbench reads any exit other than 0 and 2 as a crash of its own
        fail(f"internal error: {type(error).__name__}: {error}")

    # every figure is checked before the first one is printed
    names = [name for name, _, _ in figures]
    for name, value, _ in figures:
        if names.count(name) > 1:
            fail(f"figure {name} would be printed twice")
        if not math.isfinite(value):
            fail(f"{name} is not finite ({value})")

    for line in comments:
        print(f"# {line}")
    for name, value, form in figures:
        print(f"{name} = {value:{form}}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
