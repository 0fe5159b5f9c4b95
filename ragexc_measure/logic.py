"""Checks of ragexc_ctrl's test sequence on a transient record of the logic bench."""

from dataclasses import dataclass, field

import numpy as np

from . import MeasureError

PINS = ["clk", "rst_n", "test_i", "test_o"]
OUTPUTS = ["en_in", "park_in", "en_test", "en_sense", "sel_s", "sel_r", "phase"]
ANALOG = ["vdd", "vmid", "in", "atest", "s", "r", "i(vload)"]

# {EN_IN, PARK_IN, EN_TEST} from the pad to the test current
INPUT_CHAIN = [(1, 0, 0), (1, 1, 0), (0, 1, 0), (0, 1, 1)]

# Pins are sampled this long before each rising clock edge, where the outputs of the
# previous edge have settled and those of this edge have not started.
SAMPLE_LEAD = 2e-9

# The asynchronous reset moves every output at once, so the switching rules are not
# applied from RST_N falling until this long after.
RESET_WAIVER = 20e-9

SYNC_CLOCKS = 2
INPUT_WALK_CLOCKS = 10
ATEST_MATCH_V = 1e-3

# ATEST's tap (2 kohm) into the tester's 10 pF
TAP_TIME_CONSTANT = 20e-9


@dataclass
class Report:
    checks: int = 0
    failures: list = field(default_factory=list)
    figures: list = field(default_factory=list)

    def check(self, name, passed, detail=""):
        self.checks += 1
        if not passed:
            self.failures.append(f"{name}: {detail}" if detail else name)
        return passed


@dataclass
class Run:
    kind: str
    first: int
    last: int


def crossings(time, values, level, rising):
    above = values > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def runs(flags, kind):
    found = []
    start = None
    for index, flag in enumerate(flags):
        if flag and start is None:
            start = index
        if not flag and start is not None:
            found.append(Run(kind, start, index - 1))
            start = None
    if start is not None:
        found.append(Run(kind, start, len(flags) - 1))
    return found


def through_tap(time, values, start):
    """values through a first-order low-pass of the tap's time constant, from start."""
    seen = np.empty(len(values))
    level = start
    for index, value in enumerate(values):
        if index:
            level += (value - level) * (1 - np.exp(-(time[index] - time[index - 1]) / TAP_TIME_CONSTANT))
        seen[index] = level
    return seen


def mean_over(time, values, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, values)
    return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid)) / (stop - start))


def first_after(times, moment):
    later = times[times > moment]
    return later[0] if later.size else np.inf


def check(record, pad_current, normal_window, phase_clocks=32, ratio=10.0, tolerance_pct=3.0,
          settle_clocks=8):
    report = Report()
    time = record.column("time")
    wave = {name: record.column(name) for name in PINS + OUTPUTS + ANALOG}
    wave.update({name: record.column(name) for name in ["i(vtg_in)", "i(vtest)"]})
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")

    supply = float(np.median(wave["vdd"]))
    low, half, high = 0.1 * supply, 0.5 * supply, 0.9 * supply

    # clock samples
    edges = crossings(time, wave["clk"], half, rising=True)
    if edges.size < 3 * phase_clocks:
        raise MeasureError(f"only {edges.size} rising clock edges in the record")
    period = float(np.median(np.diff(edges)))
    sample_times = edges - SAMPLE_LEAD
    sample = {
        name: np.interp(sample_times, time, wave[name]) > half for name in PINS + OUTPUTS
    }
    count = edges.size

    # reset intervals, from RST_N falling (or the record's start) to RST_N rising
    falls = list(crossings(time, wave["rst_n"], half, rising=False))
    rises = list(crossings(time, wave["rst_n"], half, rising=True))
    if wave["rst_n"][0] < half:
        falls.insert(0, time[0])
    resets = [(fall, first_after(np.array(rises), fall)) for fall in falls]
    report.check("reset present", bool(resets), "RST_N is never asserted")

    waived = np.zeros(time.size, bool)
    held = np.zeros(count, bool)
    for fall, rise in resets:
        waived |= (time >= fall) & (time <= fall + RESET_WAIVER)
        held |= (sample_times >= fall) & (sample_times <= rise + period)
    free = ~waived
    clean = ~held

    def while_free(name, hazard, detail):
        bad = hazard & free
        moment = f" first at {time[bad][0] * 1e6:.4f} us" if bad.any() else ""
        return report.check(name, not bad.any(), detail + moment)

    def at_samples(name, hazard, detail):
        bad = hazard & clean
        moment = f" first at {sample_times[bad][0] * 1e6:.4f} us" if bad.any() else ""
        return report.check(name, not bad.any(), detail + moment)

    # reset to normal mode
    for fall, rise in resets:
        inside = (time >= fall + RESET_WAIVER) & (time <= min(rise, time[-1]))
        normal = (wave["en_in"] > high) & np.all(
            [wave[name] < low for name in OUTPUTS if name != "en_in"], axis=0)
        report.check(
            f"reset at {fall * 1e6:.3f} us", inside.any() and bool(normal[inside].all()),
            "not every output at its normal-mode level while RST_N is low")

    # input switches, break-before-make
    code = np.array([sample["en_in"], sample["park_in"], sample["en_test"]]).T
    at_samples("EN_IN and EN_TEST apart", sample["en_in"] & sample["en_test"],
               "EN_IN and EN_TEST high in the same clock")
    at_samples("IN parked or connected", ~sample["en_in"] & ~sample["park_in"],
               "EN_IN and PARK_IN both low")
    legal = np.array([tuple(row) in INPUT_CHAIN for row in code.astype(int)])
    at_samples("input code legal", ~legal, "{EN_IN, PARK_IN, EN_TEST} off the chain")
    steps = np.abs(np.diff(code.astype(int), axis=0)).sum(axis=1)
    at_samples("input one switch a step", np.concatenate(([False], steps > 1)) & np.roll(clean, 1),
               "two input outputs changed at one clock")
    while_free("EN_IN and EN_TEST gates apart", (wave["en_in"] > low) & (wave["en_test"] > low),
               "EN_IN and EN_TEST both above 10% of the supply")
    while_free("IN parked or connected, gates", (wave["en_in"] < high) & (wave["park_in"] < high),
               "EN_IN and PARK_IN both below 90% of the supply")
    while_free("XIN from one source", (wave["i(vtg_in)"] > 0.05 * pad_current)
               & (wave["i(vtest)"] > 0.05 * pad_current),
               "pad current and test current flow into XIN together")
    while_free("IN inside the rails", (wave["in"] > wave["vdd"]) | (wave["in"] < 0),
               "IN beyond a rail")

    # ATEST phases
    phases = sorted(runs(sample["sel_s"], "S") + runs(sample["sel_r"], "R"),
                    key=lambda run: run.first)
    whole = [run for run in phases
             if run.first > 0 and run.last < count - 1 and clean[run.first - 1:run.last + 2].all()]
    at_samples("SEL_S and SEL_R apart", sample["sel_s"] & sample["sel_r"],
               "SEL_S and SEL_R high in the same clock")
    while_free("tg_s and tg_r apart", (wave["sel_s"] > low) & (wave["sel_r"] > low),
               "SEL_S and SEL_R both above 10% of the supply")
    wrong = [run for run in whole if run.last - run.first + 1 != phase_clocks]
    report.check("phase length", not wrong, ", ".join(
        f"{run.kind} phase of {run.last - run.first + 1} clocks at {sample_times[run.first] * 1e6:.3f} us"
        for run in wrong))
    close = [(a, b) for a, b in zip(phases, phases[1:])
             if b.first - a.last < 2 and clean[a.first:b.last + 1].all()]
    report.check("idle clock between phases", not close, ", ".join(
        f"{b.kind} at {sample_times[b.first] * 1e6:.3f} us" for _, b in close))
    at_samples("ATEST only through R_sense", (sample["sel_s"] | sample["sel_r"]) & ~sample["en_sense"],
               "SEL_S or SEL_R high with EN_SENSE low")
    while_free("tg_sense closed under the taps",
               ((wave["sel_s"] > low) | (wave["sel_r"] > low)) & (wave["en_sense"] < high),
               "a tap on with tg_sense not fully on")
    unfed = [run for run in whole if run.kind == "R" and not sample["en_test"][run.first]]
    report.check("R phase starts with the test current", not unfed, ", ".join(
        f"{sample_times[run.first] * 1e6:.3f} us" for run in unfed))
    order = []
    for a, b in zip(phases, phases[1:]):
        if b.first - a.last != 2 or not clean[a.first:b.last + 1].all():
            continue
        # R needs the test current on both sides of the edge that chooses it
        fed = sample["en_test"][b.first - 1] and sample["en_test"][b.first]
        expected = "R" if a.kind == "S" and fed else "S"
        if b.kind != expected:
            order.append(f"{b.kind} after {a.kind} at {sample_times[b.first] * 1e6:.3f} us")
    report.check("S and R in turn", not order, ", ".join(order))
    report.check("both phases seen", {"S", "R"} <= {run.kind for run in whole},
                 "no whole S phase or no whole R phase")

    # PHASE
    at_samples("PHASE high in R", sample["sel_r"] & ~sample["phase"], "SEL_R without PHASE")
    at_samples("PHASE low in S", sample["sel_s"] & sample["phase"], "SEL_S with PHASE")
    after_r = np.zeros(count, bool)
    for run in phases:
        if run.kind == "R" and run.last + 1 < count:
            after_r[run.last + 1] = True
    at_samples("PHASE only in R and its idle clock", sample["phase"] & ~sample["sel_r"] & ~after_r,
               "PHASE high outside an R phase and the clock after it")
    while_free("PHASE names tg_r", (wave["sel_r"] > high) & (wave["phase"] < half),
               "tg_r on with PHASE low")
    while_free("PHASE names tg_s", (wave["sel_s"] > high) & (wave["phase"] > half),
               "tg_s on with PHASE high")
    mismatch = []
    for run in whole:
        if run.last - run.first < settle_clocks:
            continue
        named = "r" if sample["phase"][run.first + settle_clocks] else "s"
        # ATEST is compared with the named node as seen through the tap, at the clocked
        # samples, because it lags a moving node by the tap's time constant and ngspice's
        # own time points crowd where the nodes move
        window = (time >= sample_times[run.first + settle_clocks]) & (time <= sample_times[run.last])
        seen = through_tap(time[window], wave[named][window], wave["atest"][window][0])
        moments = sample_times[run.first + settle_clocks:run.last + 1]
        error = np.median(np.abs(np.interp(moments, time, wave["atest"]) - np.interp(moments, time[window], seen)))
        if error > ATEST_MATCH_V:
            mismatch.append(f"{run.kind} phase at {sample_times[run.first] * 1e6:.3f} us "
                            f"off {named.upper()} by {error * 1e3:.1f} mV")
    report.check("ATEST shows the node PHASE names", not mismatch, ", ".join(mismatch))

    # pins raised and released
    def state_at(moment):
        index = int(np.searchsorted(sample_times, moment))
        if index >= count:
            return "end"
        if sample["sel_s"][index]:
            return "S"
        if sample["sel_r"][index]:
            return "R"
        if index > 0 and (sample["sel_s"][index - 1] or sample["sel_r"][index - 1]):
            return "idle"
        return "off"

    def in_reset(moment):
        return any(fall <= moment <= rise + period for fall, rise in resets)

    pin_edges = {}
    for pin in ["test_i", "test_o"]:
        pin_edges[pin] = (crossings(time, wave[pin], half, rising=True),
                          crossings(time, wave[pin], half, rising=False))

    def following(pin, moment):
        rising, falling = pin_edges[pin]
        later = [first_after(rising, moment), first_after(falling, moment),
                 first_after(np.array(falls), moment), time[-1]]
        return min(later)

    def samples_between(start, stop):
        return (sample_times > start) & (sample_times < stop)

    released = set()
    for pin in ["test_i", "test_o"]:
        for moment in pin_edges[pin][1]:
            if not in_reset(moment):
                released.add((pin, state_at(moment)))
    for pin in ["test_i", "test_o"]:
        for state in ["S", "R", "idle"]:
            report.check(f"{pin.upper()} released in {state}", (pin, state) in released,
                         "no such release in the record")

    orders = set()
    for pin, other in [("test_o", "test_i"), ("test_i", "test_o")]:
        for moment in pin_edges[pin][0]:
            if np.interp(moment, time, wave[other]) < half and not in_reset(moment):
                end = following(pin, moment)
                if first_after(pin_edges[other][0], moment) < end:
                    orders.add(pin)
    report.check("TEST_O raised first", "test_o" in orders, "no TEST_O then TEST_I in the record")
    report.check("TEST_I raised first", "test_i" in orders, "no TEST_I then TEST_O in the record")

    late = []
    for moment in pin_edges["test_o"][0]:
        window = samples_between(moment + (SYNC_CLOCKS + 4) * period, following("test_o", moment))
        if window.any() and not (sample["en_sense"][window].all()):
            late.append(f"{moment * 1e6:.3f} us")
        started = samples_between(moment, moment + (SYNC_CLOCKS + 4) * period)
        if following("test_o", moment) > moment + (SYNC_CLOCKS + 4) * period and not sample["sel_s"][started].any():
            late.append(f"no S phase after {moment * 1e6:.3f} us")
    report.check("TEST_O raised: tg_sense and an S phase", not late, ", ".join(late))

    late = []
    for moment in pin_edges["test_o"][1]:
        stop = following("test_o", moment)
        quiet = samples_between(moment + (SYNC_CLOCKS + phase_clocks + 4) * period, stop)
        busy = sample["sel_s"] | sample["sel_r"] | sample["en_sense"]
        if (quiet & busy).any():
            late.append(f"{moment * 1e6:.3f} us")
        fresh = [run for run in phases if sample_times[run.first] > moment + (SYNC_CLOCKS + 2) * period
                 and sample_times[run.first] < stop]
        if fresh:
            late.append(f"phase started after the release at {moment * 1e6:.3f} us")
    report.check("TEST_O released: ATEST and tg_sense off", not late, ", ".join(late))

    for pin, target, name in [("test_i", 0, "raised: test current"), ("test_i", 1, "released: pad")]:
        late = []
        goal = INPUT_CHAIN[-1] if target == 0 else INPUT_CHAIN[0]
        for moment in pin_edges[pin][target]:
            window = samples_between(moment + INPUT_WALK_CLOCKS * period, following(pin, moment))
            there = np.all(code.astype(int) == goal, axis=1)
            if (window & ~there).any():
                late.append(f"{moment * 1e6:.3f} us")
        report.check(f"TEST_I {name}", not late, ", ".join(late))

    # gain, ATEST readings against the normal-mode transfer
    start, stop = normal_window
    inside = samples_between(start, stop)
    normal = np.all(code.astype(int) == INPUT_CHAIN[0], axis=1) & ~sample["en_sense"]
    report.check("normal mode in the gain window", inside.any() and bool(normal[inside].all()),
                 f"not in normal mode from {start * 1e6:g} to {stop * 1e6:g} us")
    normal_gain = mean_over(time, wave["i(vload)"], start, stop) / pad_current
    report.figures.append(("normal_gain", normal_gain, ".5f"))

    errors = []
    for a, b in zip(phases, phases[1:]):
        if b.first - a.last != 2 or a.kind == b.kind or a not in whole or b not in whole:
            continue
        if not (sample["en_test"][a.first:b.last + 1].all() and not sample["en_in"][a.first:b.last + 1].any()):
            continue
        level = {}
        for run in (a, b):
            offset = wave["atest"] - wave["vmid"]
            level[run.kind] = mean_over(time, offset, sample_times[run.first + settle_clocks],
                                        sample_times[run.last])
        if level["R"] == 0:
            raise MeasureError(f"R reads exactly VMID at {sample_times[b.first] * 1e6:.3f} us")
        test_gain = ratio * level["S"] / level["R"]
        error = (test_gain / normal_gain - 1) * 100
        errors.append((abs(error), error, test_gain, sample_times[a.first]))
        report.check(f"gain at {sample_times[a.first] * 1e6:.3f} us", abs(error) <= tolerance_pct,
                     f"{test_gain:.4f} against {normal_gain:.4f} in normal mode, {error:+.2f} %")
    if report.check("gain read", bool(errors), "no S and R phases in turn with the test current on"):
        worst = max(errors)
        report.figures.append(("test_gain", worst[2], ".5f"))
        report.figures.append(("test_gain_error_pct", worst[1], ".4f"))
        report.figures.append(("gain_readings", len(errors), "d"))
    return report
