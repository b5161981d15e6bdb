# ============================================================================
# test_measure.py : known answers for the converter figures
# ============================================================================
import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

PERIOD = measure.PERIOD


def write_raw(path, vectors):
    """An ngspice binary rawfile (real, one plot) holding the given vectors."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode("ascii"))
        handle.write(table.tobytes())


def synthetic_run(cycles=40, start=100e-9, points_per_cycle=200, vouta_wave=None, voutb_wave=None,
                  peaks=None, codes=None):
    """A converter run with a triangular inductor current and chosen outputs."""
    time = np.linspace(0.0, start + cycles * PERIOD, int(points_per_cycle * (cycles + 1)) + 1)
    phase = np.clip((time - start) / PERIOD, -1, None)
    cycle = np.floor(phase).astype(int)
    within = phase - cycle
    peaks = peaks if peaks is not None else [0.06] * cycles
    peak_now = np.array([peaks[k] if 0 <= k < cycles else 0.0 for k in cycle])
    il = np.where(cycle >= 0, 0.03 + (peak_now - 0.03) * (1 - np.abs(2 * within - 1)), 0.0)
    if codes is None:
        codes = [[1, 2, 4, 5]] * cycles
    code = np.zeros_like(time, dtype=int)
    for k in range(cycles):
        inside = cycle == k
        parts = codes[k]
        slot = np.minimum((within[inside] * len(parts)).astype(int), len(parts) - 1)
        code[inside] = np.array(parts)[slot]
    enables = np.array([measure.ENABLES[value] for value in code], dtype=float)
    vouta = vouta_wave(time) if vouta_wave else np.full_like(time, 1.2)
    voutb = voutb_wave(time) if voutb_wave else np.full_like(time, 3.0)
    voa = 1.2
    return {
        "time": time, "il": il, "vouta": vouta, "voutb": voutb,
        "pin": np.full_like(time, 0.05), "pouta": np.full_like(time, 0.012), "poutb": np.full_like(time, 0.03),
        "stored": np.full_like(time, 1e-6),
        "ph2": voa * ((code >> 2) & 1), "ph1": voa * ((code >> 1) & 1), "ph0": voa * (code & 1),
        **{name: voa * enables[:, index] for index, name in enumerate(("en1", "en2", "en3", "en4", "en5", "p4"))},
        **{name: np.zeros_like(time) for name in ("pk", "a_ok", "b_ok", "zh", "zl",
                                                  "arm_pk", "arm_a", "arm_b", "arm_zh", "arm_zl")},
        "i_vdda": np.full_like(time, 200e-6), "i_vins": np.full_like(time, 30e-6),
        "i_voa": np.full_like(time, 180e-6), "i_sensa": np.full_like(time, 3e-6),
        "i_sensb": np.full_like(time, 3e-6), "vsup": np.full_like(time, 1.8),
    }


class Rawfile(unittest.TestCase):
    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "a.raw")
            write_raw(path, {"time": [0.0, 1.0, 2.0], "vouta": [1.0, 1.5, 2.0]})
            vectors = measure.read_raw(path)
            self.assertEqual(list(vectors), ["time", "vouta"])
            self.assertAlmostEqual(vectors["vouta"][1], 1.5)

    def test_type_wrapped_names(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "a.raw")
            write_raw(path, {"time": [0.0, 1.0], "v(vouta)": [1.0, 1.5], "i(il)": [0.1, 0.2]})
            self.assertEqual(list(measure.read_raw(path)), ["time", "vouta", "il"])

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_raw("/nonexistent/converter.raw")

    def test_truncated_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "a.raw")
            write_raw(path, {"time": [0.0, 1.0, 2.0], "vouta": [1.0, 1.5, 2.0]})
            with open(path, "rb") as handle:
                data = handle.read()
            with open(path, "wb") as handle:
                handle.write(data[:-9])
            with self.assertRaises(measure.MeasureError):
                measure.read_raw(path)

    def test_text_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "a.raw")
            with open(path, "w") as handle:
                handle.write("Title: x\nValues:\n0 0 1\n")
            with self.assertRaises(measure.MeasureError):
                measure.read_raw(path)

    def test_not_finite_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "a.raw")
            write_raw(path, {"time": [0.0, 1.0], "vouta": [1.0, float("nan")]})
            with self.assertRaises(measure.MeasureError):
                measure.read_raw(path)

    def test_missing_vector_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.need({"time": np.zeros(3)}, "il")


class OutputError(unittest.TestCase):
    time = np.linspace(0, 10e-6, 10001)

    def test_ripple_amplitude(self):
        volts = 1.2 + 0.012 * np.sin(2 * np.pi * 2e6 * self.time)
        self.assertAlmostEqual(measure.output_error_pct(self.time, volts, 1.2, 1e-6, 9e-6), 1.0, places=3)

    def test_worst_side_in_both_orders(self):
        high_then_low = np.where(self.time < 5e-6, 1.212, 1.176)
        low_then_high = np.where(self.time < 5e-6, 1.176, 1.212)
        for volts in (high_then_low, low_then_high):
            self.assertAlmostEqual(measure.output_error_pct(self.time, volts, 1.2, 1e-6, 9e-6), 2.0, places=6)

    def test_spike_outside_window_is_not_counted(self):
        volts = np.full_like(self.time, 1.206)
        volts[(self.time > 0.5e-6) & (self.time < 0.6e-6)] = 1.5
        self.assertAlmostEqual(measure.output_error_pct(self.time, volts, 1.2, 1e-6, 9e-6), 0.5, places=6)

    def test_window_outside_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.output_error_pct(self.time, np.ones_like(self.time), 1.2, 5e-6, 20e-6)


class Efficiency(unittest.TestCase):
    time = np.linspace(0, 1.0, 1001)

    def test_plain_ratio(self):
        value = measure.efficiency_pct(self.time, np.full_like(self.time, 10.0), np.full_like(self.time, 8.0),
                                       np.zeros_like(self.time), 0.0, 1.0)
        self.assertAlmostEqual(value, 80.0, places=6)

    def test_stored_energy_sign(self):
        rising = measure.efficiency_pct(self.time, np.full_like(self.time, 10.0), np.full_like(self.time, 8.0),
                                        self.time * 1.0, 0.0, 1.0)
        falling = measure.efficiency_pct(self.time, np.full_like(self.time, 10.0), np.full_like(self.time, 8.0),
                                         -self.time * 1.0, 0.0, 1.0)
        self.assertAlmostEqual(rising, 100.0 * 8.0 / 9.0, places=6)
        self.assertAlmostEqual(falling, 100.0 * 8.0 / 11.0, places=6)

    def test_no_input_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.efficiency_pct(self.time, np.zeros_like(self.time), np.ones_like(self.time),
                                   np.zeros_like(self.time), 0.0, 1.0)


class Peaks(unittest.TestCase):
    def test_known_peaks_and_step(self):
        run = synthetic_run(cycles=4, peaks=[0.050, 0.055, 0.050, 0.060])
        edges = measure.cycle_edges(100e-9, 0, 4)
        peaks = measure.cycle_peaks(run["time"], run["il"], edges)
        np.testing.assert_allclose(peaks, [0.050, 0.055, 0.050, 0.060], atol=1e-4)
        self.assertAlmostEqual(measure.peak_step_pct(peaks), 100.0 * 0.010 / 0.05375, places=1)

    def test_largest_step_in_both_orders(self):
        first = measure.peak_step_pct([0.060, 0.050, 0.052, 0.054])
        last = measure.peak_step_pct([0.054, 0.052, 0.050, 0.060])
        self.assertAlmostEqual(first, 100.0 * 0.010 / 0.054, places=6)
        self.assertAlmostEqual(last, 100.0 * 0.010 / 0.054, places=6)

    def test_one_cycle_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.peak_step_pct([0.05])


class Phases(unittest.TestCase):
    def test_counts_and_order(self):
        codes = [[1, 2, 4, 5], [1, 3, 4, 5]] * 5
        run = synthetic_run(cycles=10, codes=codes)
        code = measure.phase_code([run["ph2"], run["ph1"], run["ph0"]])
        edges = measure.cycle_edges(measure.first_cycle(run["time"], code), 0, 10)
        self.assertEqual(measure.cycles_with_phase(run["time"], code, edges, "2-1"), 5)
        self.assertEqual(measure.cycles_with_phase(run["time"], code, edges, "2-2"), 5)
        self.assertEqual(measure.cycles_with_phase(run["time"], code, edges, "3"), 10)

    def test_code_bit_order(self):
        # 2-2 is code 3 and phase 3 is code 4: a swapped bit order would mix them up
        self.assertEqual(int(measure.phase_code([np.array([0.0]), np.array([1.2]), np.array([1.2])])[0]), 3)
        self.assertEqual(int(measure.phase_code([np.array([1.2]), np.array([0.0]), np.array([0.0])])[0]), 4)

    def test_idle_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.first_cycle(np.arange(4.0), np.zeros(4, dtype=int))

    def test_gated_average(self):
        time = np.linspace(0, PERIOD, 1001)
        code = np.where(time < PERIOD / 2, 1, 5)
        current = np.full_like(time, 0.030)
        averages = measure.gated_average(time, current, code, np.array([0.0, PERIOD]))
        self.assertAlmostEqual(averages[0], 0.015, places=4)


def phase_sequence(segments, start=100e-9, step=0.25e-9):
    """Time, phase code and enables for phases given as (code, clocks) from start."""
    total = start + sum(clocks for _, clocks in segments) * measure.CLOCK
    time = np.arange(0.0, total + step / 2, step)
    code = np.zeros(len(time), dtype=int)
    at_time = start
    for value, clocks in segments:
        code[(time >= at_time - 1e-15) & (time < at_time + clocks * measure.CLOCK - 1e-15)] = value
        at_time += clocks * measure.CLOCK
    code[-1] = code[-2]
    enables = [np.array([measure.ENABLES[value][index] for value in code]) for index in range(6)]
    return time, code, enables


def legal_cycle(second=2):
    return [(1, 6), (second, 8), (4, 6), (5, 12)]


class PhaseFaults(unittest.TestCase):
    start = 100e-9

    def count(self, time, code, enables, cycles):
        edges = measure.cycle_edges(self.start, 0, cycles)
        return measure.phase_faults(time, code, enables, self.start, edges)

    def test_legal_run_has_none(self):
        time, code, enables = phase_sequence(legal_cycle(2) + legal_cycle(3) + legal_cycle(2))
        self.assertEqual(self.count(time, code, enables, 3), 0)

    def test_enable_against_the_table(self):
        time, code, enables = phase_sequence(legal_cycle() * 4)
        cycle_two = self.start + 2 * PERIOD
        # SW1 enabled in phase 4 of cycle 2 for 10 ns
        wrong = (time > cycle_two + 22 * measure.CLOCK) & (time < cycle_two + 22 * measure.CLOCK + 10e-9)
        enables[0] = np.where(wrong, 1, enables[0])
        edges = measure.cycle_edges(self.start, 0, 4)
        times = measure.phase_fault_times(time, code, enables, self.start)
        self.assertEqual(self.count(time, code, enables, 4), 1)
        self.assertEqual(int(np.searchsorted(edges, times[0], side="right")) - 1, 2)

    def test_sw2_opened_by_zl_in_phase_4(self):
        time, code, enables = phase_sequence(legal_cycle() * 3)
        enables[1] = np.where((code == 5) & (time > self.start + 1.9 * PERIOD), 0, enables[1])
        self.assertEqual(self.count(time, code, enables, 3), 0)

    def test_sw2_open_outside_phase_4_is_a_fault(self):
        time, code, enables = phase_sequence(legal_cycle(3) * 3)
        enables[1] = np.where(code == 3, 0, enables[1])
        self.assertEqual(self.count(time, code, enables, 3), 3)

    def test_edge_skew_is_not_a_fault(self):
        time, code, enables = phase_sequence(legal_cycle() * 3)
        late = np.roll(enables[4], 2)         # en5 half a nanosecond late
        self.assertEqual(self.count(time, code, [*enables[:4], late, enables[5]], 3), 0)

    def test_time_out_allowance_of_two_clocks(self):
        within = [(1, 22), (2, 4), (4, 4), (5, 2)]
        past = [(1, 23), (2, 3), (4, 4), (5, 2)]
        for cycles, expected in ((within, 0), (past, 1)):
            time, code, enables = phase_sequence(legal_cycle() + cycles + legal_cycle())
            self.assertEqual(self.count(time, code, enables, 3), expected)

    def test_phase_3_past_its_time_out(self):
        time, code, enables = phase_sequence(legal_cycle() + [(1, 4), (2, 10), (4, 19), (5, 1)] + legal_cycle())
        self.assertEqual(self.count(time, code, enables, 3), 1)

    def test_phase_4_that_skips_a_cycle(self):
        time, code, enables = phase_sequence(legal_cycle() + [(1, 6), (2, 8), (4, 6), (5, 44)] + legal_cycle())
        self.assertEqual(self.count(time, code, enables, 3), 1)

    def test_idle_after_the_first_cycle(self):
        time, code, enables = phase_sequence(legal_cycle() + [(1, 6), (2, 8), (0, 6), (5, 12)] + legal_cycle())
        self.assertEqual(self.count(time, code, enables, 3), 1)

    def test_phase_that_goes_back(self):
        # 2-2 passes back to 2-1 in cycle 1, as a false zh after pk would make it
        back = [(1, 6), (3, 2), (2, 6), (4, 6), (5, 12)]
        time, code, enables = phase_sequence(legal_cycle() + back + legal_cycle())
        edges = measure.cycle_edges(self.start, 0, 3)
        times = measure.phase_fault_times(time, code, enables, self.start)
        self.assertEqual(self.count(time, code, enables, 3), 1)
        self.assertAlmostEqual(times[0], self.start + PERIOD + 8 * measure.CLOCK, delta=1e-9)
        # 2-1 then 2-2 is no order of the sequence either
        ahead = [(1, 6), (2, 2), (3, 6), (4, 6), (5, 12)]
        time, code, enables = phase_sequence(legal_cycle() + ahead + legal_cycle())
        self.assertEqual(self.count(time, code, enables, 3), 1)
        # phase 1 straight to phase 3 is legal (pk after a 2-2 cycle)
        skip = [(1, 6), (4, 14), (5, 12)]
        time, code, enables = phase_sequence(legal_cycle() + skip + legal_cycle())
        self.assertEqual(self.count(time, code, enables, 3), 0)

    def test_code_passing_through_a_bridge_edge_is_no_step(self):
        # 2-2 (011) to phase 3 (100) shows 2-1 (010) for a quarter nanosecond
        time, code, enables = phase_sequence(legal_cycle(3) * 3)
        first = np.nonzero((code[:-1] == 3) & (code[1:] == 4))[0][1] + 1
        code[first] = 2
        enables = [np.array([measure.ENABLES[value][index] for value in code]) for index in range(6)]
        self.assertEqual(self.count(time, code, enables, 3), 0)

    def event_lines(self, time, begin, end, armed=True):
        latch = ((time >= begin) & (time < end)).astype(int)
        arm = np.ones_like(latch) if armed else np.zeros_like(latch)
        return latch, arm

    def test_peak_event_not_taken(self):
        # pk sets at clock 10 of the 2-1 phase of cycle 1, and 2-1 runs on to its time-out
        time, code, enables = phase_sequence(legal_cycle() + [(1, 6), (2, 20), (4, 4), (5, 2)] + legal_cycle())
        cycle_one = self.start + PERIOD
        latch, arm = self.event_lines(time, cycle_one + 10 * measure.CLOCK, cycle_one + 27 * measure.CLOCK)
        edges = measure.cycle_edges(self.start, 0, 3)
        self.assertEqual(measure.phase_faults(time, code, enables, self.start, edges, {"pk": (latch, arm)}), 1)
        late = measure.phase_fault_times(time, code, enables, self.start, {"pk": (latch, arm)})[0]
        self.assertAlmostEqual(late, cycle_one + 10 * measure.CLOCK, delta=1e-9)

    def test_peak_event_taken_at_once(self):
        # pk sets 2 ns before 2-1 ends, then stays latched through phase 3
        time, code, enables = phase_sequence(legal_cycle() * 3)
        cycle_one = self.start + PERIOD
        latch, arm = self.event_lines(time, cycle_one + 14 * measure.CLOCK - 2e-9, cycle_one + 20 * measure.CLOCK)
        edges = measure.cycle_edges(self.start, 0, 3)
        self.assertEqual(measure.phase_faults(time, code, enables, self.start, edges, {"pk": (latch, arm)}), 0)

    def test_event_in_a_phase_it_does_not_end(self):
        # b_ok is armed from phase 1 on and ends phase 3 only
        time, code, enables = phase_sequence(legal_cycle() * 3)
        latch, arm = self.event_lines(time, self.start + PERIOD, self.start + PERIOD + 14 * measure.CLOCK)
        edges = measure.cycle_edges(self.start, 0, 3)
        self.assertEqual(measure.phase_faults(time, code, enables, self.start, edges, {"b_ok": (latch, arm)}), 0)
        latch, arm = self.event_lines(time, self.start + PERIOD + 15 * measure.CLOCK, self.start + PERIOD + 19 * measure.CLOCK)
        self.assertEqual(measure.phase_faults(time, code, enables, self.start, edges, {"b_ok": (latch, arm)}), 1)

    def test_zh_in_phase_3_counts_after_its_own_arm(self):
        # zh ends phase 1, 2-1 lasts a clock, and zh stays latched on the phase 1
        # arm for two clocks into phase 3, which is no fault; latched on the phase
        # 3 arm it must end phase 3 at once
        time, code, enables = phase_sequence(legal_cycle() + [(1, 6), (2, 1), (4, 10), (5, 15)] + legal_cycle())
        phase_3 = self.start + PERIOD + 7 * measure.CLOCK
        edges = measure.cycle_edges(self.start, 0, 3)
        early = self.event_lines(time, phase_3 - measure.CLOCK - 2e-9, phase_3 + 2 * measure.CLOCK)
        late = self.event_lines(time, phase_3 + 4 * measure.CLOCK, phase_3 + 6 * measure.CLOCK)
        self.assertEqual(measure.phase_faults(time, code, enables, self.start, edges, {"zh": early}), 0)
        self.assertEqual(measure.phase_faults(time, code, enables, self.start, edges, {"zh": late}), 1)
        # held on from phase 1 past three clocks of phase 3, it counts from there
        long = self.event_lines(time, phase_3 - measure.CLOCK - 2e-9, phase_3 + 4 * measure.CLOCK)
        times = measure.phase_fault_times(time, code, enables, self.start, {"zh": long})
        self.assertEqual(measure.phase_faults(time, code, enables, self.start, edges, {"zh": long}), 1)
        self.assertAlmostEqual(times[0], phase_3 + 3 * measure.CLOCK, delta=0.5e-9)

    def test_zh_set_early_in_phase_3_counts(self):
        # the phase 3 arm may rise on phase 3's first edge, so a zh that sets a
        # clock into phase 3 and is not taken counts from its rise
        time, code, enables = phase_sequence(legal_cycle() + [(1, 6), (3, 8), (4, 10), (5, 8)] + legal_cycle())
        phase_3 = self.start + PERIOD + 14 * measure.CLOCK
        edges = measure.cycle_edges(self.start, 0, 3)
        lost = self.event_lines(time, phase_3 + measure.CLOCK, phase_3 + 2.5 * measure.CLOCK)
        times = measure.phase_fault_times(time, code, enables, self.start, {"zh": lost})
        self.assertEqual(measure.phase_faults(time, code, enables, self.start, edges, {"zh": lost}), 1)
        self.assertAlmostEqual(times[0], phase_3 + measure.CLOCK, delta=0.5e-9)
        # taken within a bridge edge it is no fault
        time, code, enables = phase_sequence(legal_cycle() + [(1, 6), (3, 8), (4, 1), (5, 17)] + legal_cycle())
        taken = self.event_lines(time, phase_3 + measure.CLOCK - 1e-9, phase_3 + 3 * measure.CLOCK)
        self.assertEqual(measure.phase_faults(time, code, enables, self.start, edges, {"zh": taken}), 0)

    def test_zh_set_after_phase_1_has_ended(self):
        # pk ends phase 1 into 2-2, and an armed zh that sets 8 ns later
        # takes 2-2 on to phase 3: 2-2 is no phase that zh may end
        cycle = [(1, 4), (3, 1), (4, 10), (5, 17)]
        time, code, enables = phase_sequence(legal_cycle() + cycle + legal_cycle())
        edges = measure.cycle_edges(self.start, 0, 3)
        entry = self.start + PERIOD + 4 * measure.CLOCK
        stray = self.event_lines(time, entry + 8e-9, entry + 3 * measure.CLOCK)
        times = measure.phase_fault_times(time, code, enables, self.start, {"zh": stray})
        self.assertEqual(measure.phase_faults(time, code, enables, self.start, edges, {"zh": stray}), 1)
        self.assertAlmostEqual(times[0], entry + 8e-9, delta=0.5e-9)
        # the same zh set in phase 1, 3 ns before the phase moves, is no fault
        early = self.event_lines(time, entry - 3e-9, entry + 3 * measure.CLOCK)
        self.assertEqual(measure.phase_faults(time, code, enables, self.start, edges, {"zh": early}), 0)
        # nor is one that sets unarmed, as its latch is held reset
        quiet = self.event_lines(time, entry + 8e-9, entry + 3 * measure.CLOCK, armed=False)
        self.assertEqual(measure.phase_faults(time, code, enables, self.start, edges, {"zh": quiet}), 0)

    def test_zl_set_in_phase_4_is_no_fault(self):
        time, code, enables = phase_sequence(legal_cycle(3) * 3)
        phase_4 = self.start + PERIOD + 20 * measure.CLOCK
        edges = measure.cycle_edges(self.start, 0, 3)
        in_4 = self.event_lines(time, phase_4 + 5 * measure.CLOCK, phase_4 + 12 * measure.CLOCK - 2e-9)
        self.assertEqual(measure.phase_faults(time, code, enables, self.start, edges, {"zl": in_4}), 0)
        in_1 = self.event_lines(time, phase_4 + 13 * measure.CLOCK, phase_4 + 14 * measure.CLOCK)
        self.assertEqual(measure.phase_faults(time, code, enables, self.start, edges, {"zl": in_1}), 1)

    def test_unarmed_event_is_not_counted(self):
        time, code, enables = phase_sequence(legal_cycle() * 3)
        latch, arm = self.event_lines(time, self.start + PERIOD, self.start + PERIOD + 5 * measure.CLOCK, armed=False)
        edges = measure.cycle_edges(self.start, 0, 3)
        self.assertEqual(measure.phase_faults(time, code, enables, self.start, edges, {"a_ok": (latch, arm)}), 0)

    def test_lines_that_never_rise_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.logic_levels([np.zeros(5)] * 6)

    def test_lines_of_other_lengths_fail(self):
        time, code, enables = phase_sequence(legal_cycle())
        with self.assertRaises(measure.MeasureError):
            measure.phase_fault_times(time, code, [line[:-3] for line in enables], self.start)


class GlueRecord(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = os.path.join(folder, "cosim_glue.txt")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_counts(self):
        record = measure.glue_record(self.write("cosim_steps = 120\ncosim_backups = 7\ncosim_resends = 112\n"))
        self.assertEqual(record["cosim_backups"], 7)
        self.assertEqual(record["cosim_steps"], 120)

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.glue_record("/nonexistent/cosim_glue.txt")

    def test_garbled_line_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.glue_record(self.write("cosim_backups = seven\n"))

    def test_missing_count_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.glue_record(self.write("cosim_steps = 3\n"))


class Loop(unittest.TestCase):
    def test_overshoot_of_known_response(self):
        averages = [15.0] * 10 + [18.0, 19.5, 18.3, 18.0] + [18.0] * 26
        self.assertAlmostEqual(measure.overshoot_pct(averages, 10), 50.0, places=6)

    def test_overshoot_of_falling_step(self):
        averages = [18.0] * 10 + [15.0, 14.4, 15.0] + [15.0] * 27
        self.assertAlmostEqual(measure.overshoot_pct(averages, 10), 20.0, places=6)

    def test_no_overshoot(self):
        averages = [15.0] * 10 + [16.0, 17.0, 17.5, 17.8] + [18.0] * 26
        self.assertEqual(measure.overshoot_pct(averages, 10), 0.0)

    def test_flat_step_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.overshoot_pct([15.0] * 40, 10)

    def test_drift_sign_and_size(self):
        time = np.linspace(0, 40 * PERIOD, 40001)
        volts = 3.0 + 2e-3 * time / time[-1]
        edges = measure.cycle_edges(0.0, 0, 40)
        self.assertAlmostEqual(measure.drift_mv(time, volts, edges), 2.0, places=3)
        self.assertAlmostEqual(measure.drift_mv(time, volts[::-1], edges), -2.0, places=3)

    def test_drift_ignores_an_irregular_pattern(self):
        # Cycle means that jump by 3 mV in an irregular 2-1/2-2 pattern, with
        # and without a 1.5 mV trend underneath.
        time = np.linspace(0, 40 * PERIOD, 40001)
        pattern = np.array([1, 0, 0, 1, 1, 0, 1, 0, 0, 0] * 4, dtype=float) - 0.4
        cycle = np.minimum((time / PERIOD).astype(int), 39)
        volts = 1.2 + 3e-3 * pattern[cycle]
        edges = measure.cycle_edges(0.0, 0, 40)
        self.assertLess(abs(measure.drift_mv(time, volts, edges)), 0.6)
        ramp = volts + 1.5e-3 * time / time[-1]
        self.assertAlmostEqual(measure.drift_mv(time, ramp, edges), 1.5 + measure.drift_mv(time, volts, edges), places=3)

    def test_drift_of_a_short_window_fails(self):
        time = np.linspace(0, 3 * PERIOD, 3001)
        with self.assertRaises(measure.MeasureError):
            measure.drift_mv(time, np.ones_like(time), measure.cycle_edges(0.0, 0, 3))


class Boundary(unittest.TestCase):
    def test_interpolated_load(self):
        self.assertAlmostEqual(measure.boundary_load([20, 22, 24, 26], [0.0, 0.0, 0.5, 0.5]), 23.0, places=6)
        self.assertAlmostEqual(measure.boundary_load([20, 22, 24, 26], [0.0, 0.1, 0.4, 0.5]), 23.0, places=6)

    def test_no_crossing_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.boundary_load([20, 22, 24], [0.0, 0.0, 0.0])

    def test_loads_out_of_order_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.boundary_load([24, 22, 20], [0.0, 0.5, 0.5])

    def test_dip(self):
        self.assertAlmostEqual(measure.efficiency_dip_pts(80.0, 77.0, 82.0), 4.0)
        self.assertAlmostEqual(measure.efficiency_dip_pts(82.0, 77.0, 80.0), 4.0)


class Reports(unittest.TestCase):
    def run_main(self, run, *arguments):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "converter.raw")
            write_raw(path, run)
            with open(os.path.join(folder, "cosim_glue.txt"), "w") as handle:
                handle.write("cosim_steps = 900\ncosim_backups = 3\ncosim_resends = 48\n")
            output = io.StringIO()
            with redirect_stdout(output):
                measure.main([*arguments, "--raw", path])
        return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.getvalue().splitlines()}

    def test_balanced_worst_error_in_both_orders(self):
        buck_worse = synthetic_run(vouta_wave=lambda t: 1.2 + 0.018 + 0 * t, voutb_wave=lambda t: 3.0 - 0.030 + 0 * t)
        boost_worse = synthetic_run(vouta_wave=lambda t: 1.2 - 0.006 + 0 * t, voutb_wave=lambda t: 3.0 + 0.060 + 0 * t)
        first = self.run_main(buck_worse, "balanced", "--first", "5", "--last", "30")
        second = self.run_main(boost_worse, "balanced", "--first", "5", "--last", "30")
        self.assertAlmostEqual(first["worst_error_pct"], 1.5, places=4)
        self.assertAlmostEqual(second["worst_error_pct"], 2.0, places=4)

    def test_balanced_controller_current(self):
        figures = self.run_main(synthetic_run(), "balanced", "--first", "5", "--last", "30")
        efficiency = 100.0 * 0.042 / 0.05
        referred = ((180e-6 + 3e-6) * 1.2 + 3e-6 * 3.0) / (1.8 * efficiency / 100.0)
        self.assertAlmostEqual(figures["efficiency_pct"], efficiency, places=4)
        self.assertAlmostEqual(figures["controller_ua"], 1e6 * (230e-6 + referred), places=3)

    def test_case_figures(self):
        figures = self.run_main(synthetic_run(codes=[[1, 2, 4, 5], [1, 3, 4, 5]] * 20), "case", "--first", "10", "--last", "30")
        self.assertEqual(figures["cycles_p21"], 10)
        self.assertEqual(figures["cycles_p22"], 10)
        self.assertAlmostEqual(figures["il_least_ma"], 30.0, delta=0.2)
        self.assertAlmostEqual(figures["peak_step_pct"], 0.0, delta=0.05)
        self.assertEqual(figures["phase_faults"], 0)
        self.assertEqual(figures["cosim_backups"], 3)

    def test_case_counts_a_lost_phase_change(self):
        run = synthetic_run(codes=[[1, 2, 4, 5]] * 40)
        cycle = np.floor((run["time"] - 100e-9) / PERIOD)
        stuck = (cycle == 20) & (run["ph2"] > 0)
        run["en5"] = np.where(stuck, 0.0, run["en5"])
        figures = self.run_main(run, "case", "--first", "10", "--last", "30")
        self.assertEqual(figures["phase_faults"], 1)

    def test_window_past_the_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.run_main(synthetic_run(cycles=20), "case", "--first", "10", "--last", "30")

    def test_missing_vector_fails(self):
        run = synthetic_run()
        del run["pin"]
        with self.assertRaises(measure.MeasureError):
            self.run_main(run, "case", "--first", "5", "--last", "30")


if __name__ == "__main__":
    unittest.main()
