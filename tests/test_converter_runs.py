# ============================================================================
# test_converter_runs.py : trim code choice and deck assembly
# ============================================================================
import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import converter_runs  # noqa: E402
import measure  # noqa: E402


class TrimCode(unittest.TestCase):
    def test_direction(self):
        # an output 0.7 % low needs one code up; 1.2 % high needs two down
        self.assertEqual(converter_runs.trim_code(-0.7), 5)
        self.assertEqual(converter_runs.trim_code(1.2), 2)
        self.assertEqual(converter_runs.trim_code(0.1), 4)

    def test_range(self):
        self.assertEqual(converter_runs.trim_code(-5.0), 7)
        self.assertEqual(converter_runs.trim_code(5.0), 0)

    def test_code_out_of_range_is_refused(self):
        with self.assertRaises(measure.MeasureError):
            converter_runs.write_trim_include(8, 4)

    def test_committed_codes_are_read(self):
        trima, trimb = converter_runs.committed_codes()
        self.assertTrue(0 <= trima <= 7 and 0 <= trimb <= 7)


class BoundaryRounds(unittest.TestCase):
    def test_centred_round_needs_nothing_more(self):
        # the share rises through 0.25 at 21.67 mA, nearest the 22 mA run
        self.assertEqual(converter_runs.missing_loads([20, 22, 24], [0.0, 0.3, 0.5]), [])

    def test_dip_runs_about_the_run_nearest_the_boundary(self):
        # above the middle: 22 + 2 * 0.25 / 0.3 = 23.67 mA, nearest 24, so 26 is missing
        self.assertEqual(converter_runs.missing_loads([22, 20, 24], [0.0, 0.0, 0.3]), [26.0])
        # below the middle: 20 + 2 * 0.15 / 0.4 = 20.75 mA, nearest 20, so 18 is missing
        self.assertEqual(converter_runs.missing_loads([20, 22, 24], [0.1, 0.5, 0.6]), [18.0])

    def test_no_crossing_extends_towards_the_boundary(self):
        self.assertEqual(converter_runs.missing_loads([20, 22, 24], [0.0, 0.1, 0.2]), [26.0, 28.0])
        self.assertEqual(converter_runs.missing_loads([24, 26, 28], [0.3, 0.35, 0.25]), [20.0, 22.0])

    def test_dip_loads(self):
        self.assertEqual(converter_runs.dip_loads([20, 22, 24, 26, 28], 23.65), [22.0, 24.0, 26.0])
        self.assertEqual(converter_runs.dip_loads([20, 22, 24, 26, 28], 22.9), [20.0, 22.0, 24.0])
        with self.assertRaises(measure.MeasureError):
            converter_runs.dip_loads([20, 22, 24], 24.2)

    def test_garbled_runs_fail(self):
        with self.assertRaises(measure.MeasureError):
            converter_runs.missing_loads([20, 22], [0.0])
        with self.assertRaises(measure.MeasureError):
            converter_runs.missing_loads([], [])


class Decks(unittest.TestCase):
    def test_inline_follows_includes_and_fills_root(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "a.inc").write_text("* a\n.include b.inc\nx $ROOT/y\n")
            Path(folder, "b.inc").write_text("* b\n")
            lines = converter_runs.inline(Path(folder, "a.inc"))
            self.assertEqual(lines[:2], ["* a", "* b"])
            self.assertIn(f"x {converter_runs.ROOT}/y", lines)

    def test_include_loop_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "a.inc").write_text(".include a.inc\n")
            with self.assertRaises(measure.MeasureError):
                converter_runs.inline(Path(folder, "a.inc"))

    def test_deck_needs_the_tool_files(self):
        saved = {name: os.environ.pop(name, None) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
        try:
            with self.assertRaises(measure.MeasureError):
                converter_runs.deck_text("x", {})
        finally:
            os.environ.update({name: value for name, value in saved.items() if value is not None})


if __name__ == "__main__":
    unittest.main()
