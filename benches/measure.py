# ============================================================================
# measure.py : converter figures from ngspice waveforms
# ============================================================================
"""Figures of the converter benches, computed from an ngspice binary rawfile.

Run as a bench's post step:  python3 benches/measure.py KIND [options]
It reads $SIGNOFF_DIR/converter.raw and prints `name = number` lines.
"""

import argparse
import os
import re
import sys

import numpy as np

PERIOD = 500e-9          # one switching cycle, 32 clocks of 64 MHz
CLOCK = PERIOD / 32
PHASE_CODES = {"idle": 0, "1": 1, "2-1": 2, "2-2": 3, "3": 4, "4": 5}


class MeasureError(Exception):
    """A waveform that is missing, garbled or too short for the figure asked."""


# ----------------------------------------------------------------------------
# Rawfile
# ----------------------------------------------------------------------------
def read_raw(path):
    """Vectors of an ngspice binary rawfile (real, one plot) by lower-case name."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary rawfile")
    header = data[:marker].decode("ascii", "replace").split("\n")
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                # ngspice writes a vector made by let as v(name) or i(name)
                names.append(re.sub(r"^[vi]\((.*)\)$", r"\1", parts[1].lower()))
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        in_variables = key.strip().lower() == "variables"
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path} has no variable or point count") from None
    if "complex" in fields.get("flags", "").lower():
        raise MeasureError(f"{path} holds complex data")
    if len(names) != count:
        raise MeasureError(f"{path} names {len(names)} of {count} variables")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise MeasureError(f"{path} is cut short: {len(body)} bytes for {points} points")
    values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path} holds values that are not finite")
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def need(vectors, name):
    if name not in vectors:
        raise MeasureError(f"the waveform has no vector {name}")
    return vectors[name]


# ----------------------------------------------------------------------------
# Cycles and windows
# ----------------------------------------------------------------------------
def cycle_edges(start, first, last):
    """Start times of cycles first..last (last is the end of the window)."""
    if last <= first:
        raise MeasureError(f"an empty window of cycles {first} to {last}")
    return start + PERIOD * np.arange(first, last + 1)


def _check_span(time, begin, end):
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    if begin < time[0] - 1e-12 or end > time[-1] + 1e-12:
        raise MeasureError(f"the window {begin:.4g} to {end:.4g} s lies outside the run "
                           f"({time[0]:.4g} to {time[-1]:.4g} s)")


def integral(time, values, begin, end):
    """Trapezoidal integral of a piecewise-linear waveform from begin to end."""
    _check_span(time, begin, end)
    inside = (time > begin) & (time < end)
    t = np.concatenate(([begin], time[inside], [end]))
    v = np.interp(t, time, values)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def at(time, values, instant):
    _check_span(time, instant, instant)
    return float(np.interp(instant, time, values))


def window_values(time, values, begin, end):
    """Samples inside the window, with the interpolated values at its ends."""
    _check_span(time, begin, end)
    inside = (time > begin) & (time < end)
    return np.concatenate(([at(time, values, begin)], values[inside], [at(time, values, end)]))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def output_error_pct(time, volts, target, begin, end):
    """Largest deviation from target over the window, ripple included, in %."""
    if target <= 0:
        raise MeasureError("the target must be positive")
    samples = window_values(time, volts, begin, end)
    return float(100.0 * np.max(np.abs(samples - target)) / target)


def efficiency_pct(time, power_in, power_out, stored, begin, end):
    """Output energy over input energy, less the rise in stored energy, in %."""
    energy_in = integral(time, power_in, begin, end)
    energy_out = integral(time, power_out, begin, end)
    rise = at(time, stored, end) - at(time, stored, begin)
    spent = energy_in - rise
    if energy_in <= 0 or spent <= 0:
        raise MeasureError("no input energy in the window")
    return float(100.0 * energy_out / spent)


def cycle_peaks(time, current, edges):
    """Largest inductor current in each cycle between consecutive edges."""
    return np.array([np.max(window_values(time, current, begin, end))
                     for begin, end in zip(edges[:-1], edges[1:])])


def peak_step_pct(peaks):
    """Largest change of the peak between consecutive cycles, in % of their mean."""
    peaks = np.asarray(peaks, dtype=float)
    if len(peaks) < 2:
        raise MeasureError("peak step needs two cycles or more")
    mean = float(np.mean(peaks))
    if mean <= 0:
        raise MeasureError("the mean peak is not positive")
    return float(100.0 * np.max(np.abs(np.diff(peaks))) / mean)


def phase_code(bits):
    """The 3-bit phase code from the three bridged phase lines (0 or VOA)."""
    high, middle, low = (np.asarray(bit) > 0.5 * np.max([np.max(bit) for bit in bits] + [1e-9])
                         for bit in bits)
    return 4 * high.astype(int) + 2 * middle.astype(int) + low.astype(int)


# Switch enables and p4 of each phase code, as the sequencer decodes them:
# (en1, en2, en3, en4, en5, p4). SW2 may be open in phase 4 once zl has set.
ENABLES = {
    0: (0, 0, 0, 0, 0, 0),
    1: (1, 0, 0, 1, 0, 0),
    2: (1, 0, 1, 0, 0, 0),
    3: (0, 1, 0, 1, 0, 0),
    4: (1, 0, 0, 0, 1, 0),
    5: (0, 1, 1, 0, 0, 1),
}
PHASE_LIMITS = {1: 20, 2: 26, 3: 26, 4: 30, 5: 32}    # clock that ends each phase
# Phases that may follow each phase: the sequence 1, 2-1 or 2-2, 3, 4, in
# which an event may skip ahead but nothing goes back within a cycle.
NEXT_PHASES = {0: (1,), 1: (2, 3, 4, 5), 2: (4, 5), 3: (4, 5), 4: (5,), 5: (1,)}
LATE_CLOCKS = 2
GLITCH = 1e-9            # bridge edges settle within this

# Phase codes that each latched event ends. An armed event must end them
# within the bridges' delay and the step that finds the threshold.
EVENT_ENDS = {"pk": (1, 2), "a_ok": (1, 3), "b_ok": (4,), "zh": (1, 4), "zl": (3,)}
EVENT_ARMS = {"pk": "arm_pk", "a_ok": "arm_a", "b_ok": "arm_b", "zh": "arm_zh", "zl": "arm_zl"}
EVENT_GRACE = 4e-9

# arm_zh joins zh's arm for phase 1 and its arm for phase 3. A zh that ended
# phase 1 stays latched on the phase 1 arm until the phase register has left
# phase 1, up to three clocks into a phase 3 that follows a short 2-1, and
# does not end phase 3. Only a latch already set when the phase began is
# excused, because the phase 3 arm may rise within phase 3's first clock.
EVENT_LATE_ARMS = {("zh", 4): 3}

# Phases in which each zero-current detector may set while armed: zh ends
# phases 1 and 3, zl ends 2-2 and opens SW2 in phase 4. An armed detector
# that sets in any other phase reads its switch while the switch is off.
ZERO_PHASES = {"zh": (1, 4), "zl": (3, 5)}


def logic_levels(lines):
    """Each bridged logic line as 0 or 1, read at half of the highest level."""
    level = 0.5 * max(float(np.max(line)) for line in lines)
    if level <= 0:
        raise MeasureError("the logic lines never rise")
    return [(np.asarray(line) > level).astype(int) for line in lines]


def runs(time, values):
    """(value, begin, end) of each stretch of equal values; end is the next change."""
    values = np.asarray(values)
    change = np.nonzero(np.diff(values) != 0)[0] + 1
    starts = np.concatenate(([0], change))
    ends = np.concatenate((change, [len(values) - 1]))
    return [(int(values[a]), float(time[a]), float(time[b])) for a, b in zip(starts, ends)]


def phase_fault_times(time, code, enables, start, events=None):
    """Times at which the sequencer's outputs break its own table.

    A fault is a stretch longer than a bridge edge in which the enables
    (en1..en5, p4) differ from the decode of the phase code, a phase that
    outlives its time-out by more than two clocks, an idle sequencer after
    its first cycle, a code that names no phase, or a phase that the one
    before it may not pass to (2-2 back to 2-1, say). With events (name to
    a pair of 0/1 lines, the latch and its arm), an armed event that stays
    in a phase which it ends for longer than EVENT_GRACE is a fault too,
    and so is a zero-current latch that sets while armed, a bridge edge or
    more after the phase has left those in which it may set.
    """
    time = np.asarray(time)
    code = np.asarray(code)
    if any(len(line) != len(code) for line in enables):
        raise MeasureError("the enables and the phase lines differ in length")
    faults = []

    starts = np.concatenate(([0], np.nonzero(np.diff(code) != 0)[0] + 1))
    run_start = time[starts][np.searchsorted(starts, np.arange(len(code)), side="right") - 1]
    for name, (latch, arm) in (events or {}).items():
        if len(latch) != len(code) or len(arm) != len(code):
            raise MeasureError(f"the {name} lines and the phase lines differ in length")
        latch = np.asarray(latch, dtype=bool)
        arm = np.asarray(arm, dtype=bool)
        ends = np.isin(code, EVENT_ENDS[name])
        held = latch & arm
        rose = held & ~np.concatenate(([False], held[:-1]))
        held_since = time[np.maximum.accumulate(np.where(rose, np.arange(len(held)), 0))]
        for (event, value), clocks in EVENT_LATE_ARMS.items():
            if event == name:
                ends &= (code != value) | (time - run_start >= clocks * CLOCK) | (held_since >= run_start)
        for value, begin, end in runs(time, (held & ends).astype(int)):
            if value and end - begin > EVENT_GRACE and begin >= start - GLITCH:
                faults.append(begin)
        if name in ZERO_PHASES:
            rises = np.nonzero(latch[1:] & ~latch[:-1])[0] + 1
            before = np.searchsorted(time, time[rises] - GLITCH)
            allowed = np.isin(code, ZERO_PHASES[name])
            stray = arm[rises] & ~allowed[rises] & ~allowed[before] & (time[rises] >= start - GLITCH)
            faults.extend(float(time[index]) for index in rises[stray])

    expected = np.array([ENABLES.get(int(value), (2,) * 6) for value in code])
    actual = np.column_stack(enables)
    wrong = np.any(expected != actual, axis=1)
    sw2_open_in_p4 = (code == 5) & (actual[:, 1] == 0) & np.all(np.delete(expected == actual, 1, axis=1), axis=1)
    wrong &= ~sw2_open_in_p4
    for value, begin, end in runs(time, wrong.astype(int)):
        if value and end - begin > GLITCH:
            faults.append(begin)

    cycle_start = None
    previous = None
    for value, begin, end in runs(time, code):
        if end - begin <= GLITCH:
            continue
        if value == 1:
            cycle_start = begin
        came_from, previous = previous, value
        if begin < start - GLITCH:
            continue
        if came_from is not None and value not in NEXT_PHASES.get(came_from, ()):
            faults.append(begin)
        if value not in PHASE_LIMITS or cycle_start is None:
            faults.append(begin)
            continue
        limit = cycle_start + (PHASE_LIMITS[value] + LATE_CLOCKS) * CLOCK
        if end > limit:
            faults.append(limit)
    return sorted(faults)


def phase_faults(time, code, enables, start, edges, events=None):
    """How many cycles between the edges hold a phase fault."""
    faulty = set()
    for instant in phase_fault_times(time, code, enables, start, events):
        index = int(np.searchsorted(edges, instant, side="right")) - 1
        if 0 <= index < len(edges) - 1:
            faulty.add(index)
    return len(faulty)


def cycles_with_phase(time, code, edges, name):
    """How many cycles between the edges hold the named phase for any time."""
    wanted = PHASE_CODES[name]
    count = 0
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (time >= begin) & (time < end)
        count += bool(np.any(code[inside] == wanted))
    return count


def gated_average(time, current, code, edges, name="4"):
    """Each cycle's average of the current while the named phase holds."""
    gated = np.where(code == PHASE_CODES[name], current, 0.0)
    return np.array([integral(time, gated, begin, end) / (end - begin)
                     for begin, end in zip(edges[:-1], edges[1:])])


def cycle_means(time, values, edges):
    return np.array([integral(time, values, begin, end) / (end - begin)
                     for begin, end in zip(edges[:-1], edges[1:])])


def drift_mv(time, volts, edges):
    """Drift of the output across the window, in mV.

    A least-squares line through the output's cycle means, times the length
    of the window in cycles. A 2-1/2-2 pattern, regular or not, moves single
    cycle means by a few mV about the line but does not tilt it, while an
    output that is not served drifts along the whole window.
    """
    if len(edges) < 5:
        raise MeasureError("the window is shorter than four cycles")
    means = cycle_means(time, volts, edges)
    index = np.arange(len(means), dtype=float)
    slope = np.polyfit(index, means, 1)[0]
    return float(1e3 * slope * len(means))


def overshoot_pct(averages, step_index, settle=10):
    """Largest excursion beyond the new final value after a step, in % of the step.

    averages are cycle averages; the step acts from step_index on. The old
    value is the mean of the `settle` cycles before the step and the final
    value the mean of the last `settle` cycles.
    """
    averages = np.asarray(averages, dtype=float)
    if step_index < settle or len(averages) - step_index < 2 * settle:
        raise MeasureError("too few cycles around the step")
    old = float(np.mean(averages[step_index - settle:step_index]))
    final = float(np.mean(averages[-settle:]))
    step = final - old
    if abs(step) < 1e-12:
        raise MeasureError("the step moved nothing")
    beyond = (averages[step_index:] - final) * np.sign(step)
    return float(100.0 * max(0.0, np.max(beyond)) / abs(step))


def boundary_load(loads, shares, level=0.25):
    """Buck load where the share of 2-2 cycles first rises through level.

    loads must increase; shares are the fractions of cycles that hold 2-2.
    """
    loads = np.asarray(loads, dtype=float)
    shares = np.asarray(shares, dtype=float)
    if len(loads) != len(shares) or len(loads) < 2:
        raise MeasureError("the boundary search needs two loads or more, each with a share")
    if np.any(np.diff(loads) <= 0):
        raise MeasureError("the loads must increase")
    for index in range(1, len(loads)):
        low, high = shares[index - 1], shares[index]
        if low < level <= high:
            fraction = (level - low) / (high - low)
            return float(loads[index - 1] + fraction * (loads[index] - loads[index - 1]))
    raise MeasureError(f"the share of 2-2 cycles never rises through {level} between "
                       f"{loads[0]:g} and {loads[-1]:g} mA")


def efficiency_dip_pts(below, at_boundary, above):
    """Mean efficiency of the loads either side less the efficiency at the boundary."""
    return float(0.5 * (below + above) - at_boundary)


# ----------------------------------------------------------------------------
# Bench reports
# ----------------------------------------------------------------------------
TARGET_A = 1.20
TARGET_B = 3.00


def first_cycle(time, code):
    """Start of cycle 0: the first moment that the sequencer leaves idle."""
    active = np.nonzero(code != PHASE_CODES["idle"])[0]
    if len(active) == 0:
        raise MeasureError("the sequencer never left idle")
    return float(time[active[0]])


def load_run(path):
    vectors = read_raw(path)
    time = need(vectors, "time")
    code = phase_code([need(vectors, name) for name in ("ph2", "ph1", "ph0")])
    return vectors, time, code, first_cycle(time, code)


def steady_figures(vectors, time, code, start, first, last):
    """Regulation, efficiency, peak and phase figures over cycles first..last."""
    edges = cycle_edges(start, first, last)
    begin, end = edges[0], edges[-1]
    il = need(vectors, "il")
    vouta = need(vectors, "vouta")
    voutb = need(vectors, "voutb")
    power_out = need(vectors, "pouta") + need(vectors, "poutb")
    figures = {
        "buck_error_pct": output_error_pct(time, vouta, TARGET_A, begin, end),
        "boost_error_pct": output_error_pct(time, voutb, TARGET_B, begin, end),
        "efficiency_pct": efficiency_pct(time, need(vectors, "pin"), power_out, need(vectors, "stored"), begin, end),
        "peak_step_pct": peak_step_pct(cycle_peaks(time, il, edges)),
        "il_least_ma": 1e3 * float(np.min(window_values(time, il, begin, end))),
        "cycles_p21": cycles_with_phase(time, code, edges, "2-1"),
        "cycles_p22": cycles_with_phase(time, code, edges, "2-2"),
        "buck_drift_mv": drift_mv(time, vouta, edges),
        "boost_drift_mv": drift_mv(time, voutb, edges),
    }
    return figures, edges


def controller_ua(vectors, time, begin, end, efficiency):
    """Controller current referred to the cell, gate drive excluded, in uA.

    The analog blocks draw from VDDA and the SW1 replica from VINS. The logic,
    the event latches and the sequencer draw from VOA, and the dividers from
    SENSA and SENSB; those are referred to the cell through the converter's
    own efficiency.
    """
    span = end - begin
    mean = {name: integral(time, need(vectors, name), begin, end) / span
            for name in ("i_vdda", "i_vins", "i_voa", "i_sensa", "i_sensb", "vsup", "vouta", "voutb")}
    from_outputs = ((mean["i_voa"] + mean["i_sensa"]) * mean["vouta"] + mean["i_sensb"] * mean["voutb"])
    referred = from_outputs / (mean["vsup"] * efficiency / 100.0)
    return 1e6 * (mean["i_vdda"] + mean["i_vins"] + referred)


def glue_record(path):
    """Counters that the co-simulation glue leaves in its run folder."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read the co-simulation record {path}: {error}") from None
    record = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(cosim_\w+) = (\d+)", line.strip())
        if not match:
            raise MeasureError(f"{path} holds an unreadable line: {line!r}")
        record[match[1]] = int(match[2])
    if "cosim_backups" not in record:
        raise MeasureError(f"{path} gives no cosim_backups")
    return record


def run_checks(vectors, time, code, start, folder):
    """Phase faults over every complete cycle of the run, and the glue's backups.

    The latched events and their arms count too, so that an event which the
    sequencer never took shows as a fault.
    """
    names = ["en1", "en2", "en3", "en4", "en5", "p4"]
    names += [name for event in EVENT_ENDS for name in (event, EVENT_ARMS[event])]
    levels = dict(zip(names, logic_levels([need(vectors, name) for name in names])))
    enables = [levels[name] for name in names[:6]]
    events = {event: (levels[event], levels[EVENT_ARMS[event]]) for event in EVENT_ENDS}
    complete = int((time[-1] - start) // PERIOD)
    if complete < 1:
        raise MeasureError("the run holds no complete cycle")
    faults = phase_faults(time, code, enables, start, cycle_edges(start, 0, complete), events)
    record = glue_record(os.path.join(folder, "cosim_glue.txt"))
    return {"phase_faults": faults, "cosim_backups": record["cosim_backups"]}


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("kind", choices=["case", "balanced", "load_step"])
    parser.add_argument("--raw", default=None, help="rawfile (default $SIGNOFF_DIR/converter.raw)")
    parser.add_argument("--first", type=int, required=True, help="first cycle of the window")
    parser.add_argument("--last", type=int, required=True, help="cycle that ends the window")
    parser.add_argument("--step", type=int, default=None, help="cycle at which the bench steps")
    parser.add_argument("--end", type=int, default=None, help="last cycle after the step")
    options = parser.parse_args(argv)

    raw = options.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "converter.raw")
    vectors, time, code, start = load_run(raw)
    figures, edges = steady_figures(vectors, time, code, start, options.first, options.last)
    figures |= run_checks(vectors, time, code, start, os.path.dirname(os.path.abspath(raw)))

    if options.kind == "balanced":
        figures["worst_error_pct"] = max(figures["buck_error_pct"], figures["boost_error_pct"])
        figures["controller_ua"] = controller_ua(vectors, time, edges[0], edges[-1], figures["efficiency_pct"])
        if options.step is not None:
            after = cycle_edges(start, options.step - 10, options.end)
            averages = gated_average(time, need(vectors, "il"), code, after, "4")
            figures["loop_overshoot_pct"] = overshoot_pct(averages, 10)
    elif options.kind == "load_step":
        if options.step is None or options.end is None:
            raise MeasureError("load_step needs --step and --end")
        around = cycle_edges(start, options.step - 10, options.end)
        means = cycle_means(time, need(vectors, "voutb"), around)
        figures["boost_shift_mv"] = 1e3 * float(np.max(np.abs(means[10:] - np.mean(means[:10]))))
    report(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"Error: measure.py: {error}", file=sys.stderr)
        print(f"Error: measure.py: {error}")
        sys.exit(1)
