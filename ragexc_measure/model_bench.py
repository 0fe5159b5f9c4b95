"""Model bench: fits model/ragexc.va on the core at one corner and compares THD.

Run by signoff as a command bench (python3 -m ragexc_measure.model_bench) from the
project's root, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set.
"""

import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path
from string import Template

import numpy as np

from . import MeasureError, model_fit, thd, wrdata

DECKS = Path("benches/model")
SOURCE = Path("model/ragexc.va")
F0 = 10e3
PERIODS = 2
HARMONICS = 10
RAMP_START = 272e-6

# The row's sine, and the two that the crossover recovery is fitted on: half the
# amplitude at twice and at the same frequency, one settling period and one captured.
# The first has crossings as steep as the row's and the second idles as long, so the
# gates' rising and falling rates are both seen; the row's own run stays out of every fit.
THD_RUN = {"amplitude": "0.8m", "frequency": "10k", "step": "50n", "stop": "300u"}
RECOVERY_RUNS = (
    ("recovery_fast.txt", 20e3, {"amplitude": "0.4m", "frequency": "20k", "step": "25n", "stop": "100u"}),
    ("recovery_slow.txt", 10e3, {"amplitude": "0.4m", "frequency": "10k", "step": "50n", "stop": "200u"}),
)

# The mirrors' tracking of OUT is fitted on a full-scale sine at twice the row's
# frequency, whose OUT moves as far and twice as fast; its crossings are left out.
TRACKING_RUN = ("tracking.txt", 20e3, {"amplitude": "0.8m", "frequency": "20k", "step": "25n", "stop": "100u"})

# ngspice reads these from the run folder; the kit's models need the HSPICE mode
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def run_deck(template, folder, **values):
    """Writes DECKS/template into folder with its fields filled, and runs ngspice there."""
    text = Template((DECKS / template).read_text()).substitute(values)
    deck = folder / template
    deck.write_text(text)
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL,
        )
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"{deck}: ngspice exited with {result.returncode} (see {log.name})")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "aborted" in lowered or "timestep too small" in lowered:
            raise MeasureError(f"{deck}: {line.strip()}")


def compile_model(target):
    result = subprocess.run(
        ["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True,
        stdin=subprocess.DEVNULL,
    )
    if result.returncode != 0 or not target.is_file():
        message = (result.stderr or result.stdout).strip().splitlines()
        raise MeasureError(f"openvaf failed on {SOURCE}: {message[-1] if message else result.returncode}")


def ramp_part(record):
    keep = record.column("time") >= RAMP_START
    if np.count_nonzero(keep) < 50:
        raise MeasureError(f"{record.path}: the ramp holds {np.count_nonzero(keep)} points")
    return keep


def thd_of(path):
    record = wrdata.read(str(path))
    try:
        spectrum = thd.measure(record.column("time"), record.column("i(vload)"), F0, PERIODS, HARMONICS)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return spectrum


def transistor_records(folder, fields):
    for deck in ("transfer.sp", "rout.sp", "ac.sp"):
        run_deck(deck, folder, **fields)
    run_deck("thd.sp", folder, record="thd.txt", **THD_RUN, **fields)
    for record, _, run in RECOVERY_RUNS + (TRACKING_RUN,):
        run_deck("thd.sp", folder, record=record, **run, **fields)

    transfer = wrdata.read(str(folder / "transfer.txt"))
    keep = ramp_part(transfer)
    column = lambda name: transfer.column(name)[keep]
    current_in = model_fit.input_current(column("i(vsense)"), column("v_in"))
    transfer_columns = {
        "time": column("time"),
        "current_in": current_in,
        "current_out": column("i(vload)"),
        "v_out": column("v_out"),
        "v_xin": column("v_xin"),
        "copy_n": column("i(vcopy_n)"),
        "copy_p": column("i(vcopy_p)"),
    }

    rout = wrdata.read(str(folder / "rout.txt"))
    forced = rout.column("time") >= 122e-6
    rout_columns = {"v_out": rout.column("v_out")[forced], "current_out": rout.column("i(vforce)")[forced]}

    ac = wrdata.read(str(folder / "ac.txt"))
    ac_columns = {"frequency": ac.column("frequency"), "gain": ac.column("gain")}
    return transfer_columns, rout_columns, ac_columns


def main():
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    vdd = float(environment("SIGNOFF_VDD"))
    fields = {
        "header": environment("SIGNOFF_HEADER"),
        "netlist": environment("SIGNOFF_NETLIST"),
        "root": str(Path.cwd()),
    }
    (folder / ".spiceinit").write_text(SPICEINIT)

    # transistors, then the fit
    transfer, rout, ac = transistor_records(folder, fields)
    model = model_fit.fit(transfer, rout, ac)
    osdi = folder / "ragexc.osdi"
    compile_model(osdi)
    card = folder / "ragexc_fit.inc"
    model_fields = {"root": fields["root"], "vdd": f"{vdd:g}", "card": str(card), "osdi": str(osdi)}

    # the mirrors' tracking of OUT, from a full-scale run
    record, frequency, run = TRACKING_RUN
    measured = wrdata.read(str(folder / record))
    captured = measured.column("time") >= 1 / frequency
    time = measured.column("time")[captured]
    current_in = float(run["amplitude"].rstrip("m")) * 1e-3 * np.sin(2 * np.pi * frequency * time)
    model = replace(model, **model_fit.fit_tracking(
        model, time, current_in, measured.column("i(vload)")[captured], frequency, vdd,
    ))

    # crossover recovery, from the transistors' own run
    runs = []
    for record, frequency, _ in RECOVERY_RUNS:
        measured = wrdata.read(str(folder / record))
        captured = measured.column("time") >= 1 / frequency
        runs.append((measured.column("time")[captured], measured.column("i(vload)")[captured], frequency))

    def simulate(rates):
        card.write_text(replace(model, **rates).card())
        outputs = []
        for (record, _, run), (time, _, _) in zip(RECOVERY_RUNS, runs):
            run_deck("model_thd.sp", folder, record="model_" + record, **run, **model_fields)
            simulated = wrdata.read(str(folder / ("model_" + record)))
            outputs.append(np.interp(time, simulated.column("time"), simulated.column("i(vload)")))
        return outputs

    model = replace(model, **model_fit.fit_recovery(simulate, runs))
    model.save(folder / "fit.json")
    card.write_text(model.card())

    # the model on the same input
    run_deck("model_transfer.sp", folder, **model_fields)
    run_deck("model_thd.sp", folder, record="model_thd.txt", **THD_RUN, **model_fields)

    swept = wrdata.read(str(folder / "model_transfer.txt"))
    keep = ramp_part(swept)
    model_in = model_fit.input_current(swept.column("i(vsense)")[keep], swept.column("v_in")[keep])
    residual = model_fit.residual(
        model_in, swept.column("i(vload)")[keep], transfer["current_in"], transfer["current_out"]
    )

    transistor = thd_of(folder / "thd.txt")
    behavioural = thd_of(folder / "model_thd.txt")

    figures = [
        ("thd_error_db", behavioural.thd_db - transistor.thd_db, ".3f"),
        ("thd_model_db", behavioural.thd_db, ".3f"),
        ("thd_transistor_db", transistor.thd_db, ".3f"),
        ("gain_p", model.gain_p, ".5f"),
        ("gain_n", model.gain_n, ".5f"),
        ("residual_1ma_ua", residual * 1e6, ".4f"),
        ("iq_ua", model.iq * 1e6, ".4f"),
        ("knee_p_ma", model.knee_p * 1e3, ".4f"),
        ("knee_n_ma", model.knee_n * 1e3, ".4f"),
        ("gds_us", model.gds * 1e6, ".5f"),
        ("rise_p_per_us", model.rise_p / 1e6, ".4g"),
        ("fall_p_per_us", model.fall_p / 1e6, ".4g"),
        ("rise_n_per_us", model.rise_n / 1e6, ".4g"),
        ("fall_n_per_us", model.fall_n / 1e6, ".4g"),
        ("pole_mhz", model.pole / 1e6, ".4f"),
        ("track_p_us_per_v", model.track_p * 1e6, ".4g"),
        ("track_n_us_per_v", model.track_n * 1e6, ".4g"),
        ("edge_width_mv", model.edge_width * 1e3, ".4g"),
        ("xin_rest_mv", model.v_rest * 1e3, ".4f"),
    ]
    for name, value, form in figures:
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    for name, value, form in figures:
        print(f"{name} = {value:{form}}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        sys.exit(1)
