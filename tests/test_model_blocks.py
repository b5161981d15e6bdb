# ============================================================================
# test_model_blocks.py : block figures and the model parameters from them
# ============================================================================
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model_blocks  # noqa: E402


def blocks(**changes):
    """Block figures with round values, as the decks print them."""
    figures = {
        "power_switching": {"ron_sw1": 0.5, "ron_sw2": 0.4, "ron_sw3": 0.3, "ron_k3": 0.15, "ron_sw4": 0.4,
                            "ron_k4": 0.15, "ron_sw5": 0.5, "i_vdda_ua": 3.0, "i_voa_ua": 0.2,
                            "p_drive_uw": 990.0},
        "switch_edges": {"e_on_20ma_pj": 64.0, "e_on_60ma_pj": 84.0, "e_off_20ma_pj": 10.0, "e_off_60ma_pj": 2.0,
                         "c_lx2_ground_pf": 20.0, "c_lx2_vouta_pf": 15.0},
        "peak_comparator_delay": {"delay_ns": 6.0, "offset_mv": -1.5, "idd_ua": 50.0},
        "output_comparator_delay": {"delay_ns": 12.0, "offset_mv": 2.0, "idd_ua": 35.0, "ramp_mv_200ns": 1.0},
        "zcd_timing": {"delay_h_ns": 4.0, "delay_l_ns": 5.0, "idd_ua": 60.0},
        "zcd_trip": {"trip_h_mv": 1.7, "trip_l_mv": 1.6},
        "peak_sensor_track": {"gain_error_50_pct": 5.0, "gain_error_100_pct": 2.5, "lag_50_ns": 4.0,
                              "lag_100_ns": 6.0, "idda_ua": 50.0, "ivin_extra_ua": 10.0},
        "divider_ratio": {"ratio_code4_buck": 0.3333, "ratio_code4_boost": 0.1333, "out_code0_buck_pct": -2.0,
                          "out_code7_buck_pct": 1.5, "out_code0_boost_pct": -2.0, "out_code7_boost_pct": 1.5,
                          "istring_buck_ua": 2.5, "istring_boost_ua": 2.0},
        "fw_ratio": {"ratio_error_pct": -3.0},
        "fw_core_settle": {"vc_preset_v": 0.18, "vc_clamp_v": 0.44},
    }
    for n in range(1, 6):
        figures["power_switching"][f"dead_sw{n}_min_ns"] = 2.0 + 0.1 * n
        figures["power_switching"][f"dead_sw{n}_max_ns"] = 3.0 + 0.1 * n
        figures["power_switching"][f"qg_sw{n}_pc"] = 10.0 * n
    for key, value in changes.items():
        deck, name = key.split("__")
        figures[deck][name] = value
    return figures


def value(parameters, name):
    return parameters[name][0]


class Parameters(unittest.TestCase):
    def setUp(self):
        patcher = mock.patch.object(model_blocks, "ratio_deck", return_value=("fw_ratio", ["ratio_error_pct"]))
        patcher.start()
        self.addCleanup(patcher.stop)

    def test_switches_dead_times_and_charges(self):
        parameters = model_blocks.model_parameters(blocks(), codes=(4, 4))
        self.assertAlmostEqual(value(parameters, "R_SW3"), 0.3)
        self.assertAlmostEqual(value(parameters, "R_K4"), 0.15)
        self.assertAlmostEqual(value(parameters, "DEAD_SW2_NS"), 2.7)
        self.assertAlmostEqual(value(parameters, "QG_SW4"), 40e-12)

    def test_edge_energy_line(self):
        # 64 pJ at 20 mA and 84 pJ at 60 mA: 0.5 nJ/A above 54 pJ
        parameters = model_blocks.model_parameters(blocks(), codes=(4, 4))
        self.assertAlmostEqual(value(parameters, "E_ON_SW1"), 54e-12)
        self.assertAlmostEqual(value(parameters, "E_ON_SW1_PER_A"), 0.5e-9)
        self.assertAlmostEqual(value(parameters, "E_OFF_SW1_PER_A"), -0.2e-9)
        self.assertAlmostEqual(value(parameters, "C_LX2_GROUND"), 20e-12)
        self.assertAlmostEqual(value(parameters, "C_LX2_VOUTA"), 15e-12)

    def test_peak_sensor_gain_and_offset(self):
        # 0.21 V at 50 mA and 0.41 V at 100 mA: the ideal 4 V/A slope, 10 mV high
        parameters = model_blocks.model_parameters(blocks(), codes=(4, 4))
        self.assertAlmostEqual(value(parameters, "PS_GAIN_ERR"), 0.0)
        self.assertAlmostEqual(value(parameters, "PS_OFFSET"), 0.010)
        self.assertAlmostEqual(value(parameters, "PS_LAG_NS"), 5.0)
        even = model_blocks.model_parameters(blocks(peak_sensor_track__gain_error_50_pct=2.0,
                                                    peak_sensor_track__gain_error_100_pct=2.0), codes=(4, 4))
        self.assertAlmostEqual(value(even, "PS_GAIN_ERR"), 0.02)
        self.assertAlmostEqual(value(even, "PS_OFFSET"), 0.0)

    def test_comparators_in_volts_and_signs(self):
        parameters = model_blocks.model_parameters(blocks(), codes=(4, 4))
        self.assertAlmostEqual(value(parameters, "PK_OFFSET"), -1.5e-3)
        self.assertAlmostEqual(value(parameters, "OK_OFFSET"), 2.0e-3)
        self.assertAlmostEqual(value(parameters, "RAMP_RATE"), 5.0e3)
        self.assertAlmostEqual(value(parameters, "ZL_TRIP"), 1.6e-3)

    def test_controller_current_sum(self):
        # 50 + 10 + 50 + 2 x 35 + 60 + 3 uA from the decks, 80 uA planned
        parameters = model_blocks.model_parameters(blocks(), codes=(4, 4))
        self.assertAlmostEqual(value(parameters, "I_CTRL"), 323e-6)
        self.assertAlmostEqual(value(parameters, "I_VOA"), 150.2e-6)

    def test_static_ratio_stands_for_both_lengths(self):
        parameters = model_blocks.model_parameters(blocks(), codes=(4, 4))
        self.assertAlmostEqual(value(parameters, "FW_ERR_2CLK"), -0.03)
        self.assertAlmostEqual(value(parameters, "FW_ERR_6CLK"), -0.03)

    def test_ratio_in_use_when_its_bench_exists(self):
        figures = blocks()
        figures["fw_ratio_use"] = {"ratio_use_2clk_pct": -6.0, "ratio_use_6clk_pct": -2.0}
        with mock.patch.object(model_blocks, "ratio_deck",
                               return_value=("fw_ratio_use", ["ratio_use_2clk_pct", "ratio_use_6clk_pct"])):
            parameters = model_blocks.model_parameters(figures, codes=(4, 4))
        self.assertAlmostEqual(value(parameters, "FW_ERR_2CLK"), -0.06)
        self.assertAlmostEqual(value(parameters, "FW_ERR_6CLK"), -0.02)

    def test_missing_figure_fails(self):
        figures = blocks()
        del figures["zcd_trip"]["trip_h_mv"]
        with self.assertRaises(model_blocks.BlockError):
            model_blocks.model_parameters(figures, codes=(4, 4))

    def test_bad_dead_time_fails(self):
        with self.assertRaises(model_blocks.BlockError):
            model_blocks.model_parameters(blocks(power_switching__dead_sw1_max_ns=1.0), codes=(4, 4))


class Trim(unittest.TestCase):
    def test_codes_either_side_of_nominal(self):
        self.assertAlmostEqual(model_blocks.trimmed_ratio(0.3, -2.0, 1.5, 4), 0.3)
        # code 5 raises the output by 0.5 %, so the ratio falls by as much
        self.assertAlmostEqual(model_blocks.trimmed_ratio(0.3, -2.0, 1.5, 5), 0.3 / 1.005)
        self.assertAlmostEqual(model_blocks.trimmed_ratio(0.3, -2.0, 1.5, 0), 0.3 / 0.98)

    def test_code_out_of_range_fails(self):
        with self.assertRaises(model_blocks.BlockError):
            model_blocks.trimmed_ratio(0.3, -2.0, 1.5, 8)


class Figures(unittest.TestCase):
    def test_last_value_wins(self):
        text = "delay_ns = 3.0\nnoise\ndelay_ns = 4.5e+00\noffset_mv = -1.2\n"
        self.assertEqual(model_blocks.parse_figures(text, ["delay_ns", "offset_mv"]),
                         {"delay_ns": 4.5, "offset_mv": -1.2})

    def test_missing_figure_fails(self):
        with self.assertRaises(model_blocks.BlockError):
            model_blocks.parse_figures("delay_ns = 3.0\n", ["delay_ns", "offset_mv"])

    def test_garbled_and_nan_fail(self):
        with self.assertRaises(model_blocks.BlockError):
            model_blocks.parse_figures("delay_ns = $delay\n", ["delay_ns"])
        with self.assertRaises(model_blocks.BlockError):
            model_blocks.parse_figures("delay_ns = nan\n", ["delay_ns"])

    def test_ngspice_errors_fail(self):
        for text in ("Error: measure tx1 : out of interval\n", "doAnalyses: Timestep too small\n",
                     "meas tran x when v(a)=1 failed!\n", "Error on line 3\n"):
            with self.assertRaises(model_blocks.BlockError):
                model_blocks.check_log("Circuit: deck\n" + text)
        model_blocks.check_log("Circuit: deck\ndelay_ns = 3.0\n")


class Decks(unittest.TestCase):
    def test_deck_drops_title_and_includes_header_and_cells(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "probe.sp").write_text("probe : title\n.include part.inc\nr1 a 0 1k\n.end\n")
            Path(folder, "part.inc").write_text("c1 a 0 1p\n")
            environment = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/c.spice"}
            with mock.patch.object(model_blocks, "BENCHES", Path(folder)), mock.patch.dict(os.environ, environment):
                lines = model_blocks.deck_text("probe").splitlines()
        self.assertEqual(lines[:3], ["* probe", '.include "/h.spice"', '.include "/c.spice"'])
        self.assertNotIn("probe : title", lines)
        self.assertIn("c1 a 0 1p", lines)

    def test_deck_needs_the_environment(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": "", "SIGNOFF_NETLIST": ""}):
            with self.assertRaises(model_blocks.BlockError):
                model_blocks.deck_text("fw_ratio")

    def test_ratio_switch_follows_the_file(self):
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch.object(model_blocks, "BENCHES", Path(folder)):
                self.assertEqual(model_blocks.ratio_deck()[0], "fw_ratio")
                Path(folder, "fw_ratio_use.sp").write_text("fw_ratio_use\n")
                self.assertEqual(model_blocks.ratio_deck()[0], "fw_ratio_use")


if __name__ == "__main__":
    unittest.main()
