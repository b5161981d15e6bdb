# ============================================================================
# test_model_curve.py : efficiency curve table
# ============================================================================
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import curve_table  # noqa: E402


def line(vin, buck, boost, buck_error=0.3, boost_error=0.2, efficiency=88.0, p22=0):
    return (f"vin={vin} load_a={buck} load_b={boost} buck_error_pct = {buck_error} "
            f"boost_error_pct = {boost_error} efficiency_pct = {efficiency} cycles_p22 = {p22}")


class Curve(unittest.TestCase):
    def test_points_are_read(self):
        points = curve_table.read_curve([line(1.8, 10, 10, efficiency=87.5), "", line(1.6, 2, 20)])
        self.assertEqual(points[(1.8, 10.0, 10.0)]["efficiency_pct"], 87.5)
        self.assertEqual(len(points), 2)

    def test_misses_name_each_row(self):
        self.assertEqual(curve_table.misses({"buck_error_pct": 2.5, "boost_error_pct": 0.1, "efficiency_pct": 80}),
                         ["buck error 2.50 %"])
        self.assertEqual(curve_table.misses({"buck_error_pct": 0.1, "boost_error_pct": 2.5, "efficiency_pct": 80}),
                         ["boost error 2.50 %"])
        self.assertEqual(curve_table.misses({"buck_error_pct": 1.9, "boost_error_pct": 1.9, "efficiency_pct": 64.9}),
                         ["efficiency 64.9 %"])
        self.assertEqual(curve_table.misses({"buck_error_pct": 2.0, "boost_error_pct": 2.0, "efficiency_pct": 65}), [])

    def test_table_lists_misses(self):
        points = curve_table.read_curve([line(1.8, 2, 10), line(1.8, 4, 10, boost_error=3.1, p22=4)])
        text = curve_table.table(points)
        self.assertIn("boost error 3.10 %", text)
        self.assertIn("88.0*", text)

    def test_missing_point_fails(self):
        points = curve_table.read_curve([line(1.8, 2, 10), line(1.8, 4, 10), line(1.6, 2, 10)])
        with self.assertRaises(curve_table.CurveError):
            curve_table.table(points)

    def test_garbled_or_empty_fails(self):
        with self.assertRaises(curve_table.CurveError):
            curve_table.read_curve(["vin=1.8 load_a=2"])
        with self.assertRaises(curve_table.CurveError):
            curve_table.read_curve([line(1.8, 2, 10).replace("efficiency_pct = 88.0", "efficiency_pct = x")])
        with self.assertRaises(curve_table.CurveError):
            curve_table.read_curve([line(1.8, 2, 10).replace("cycles_p22 = 0", "")])
        with self.assertRaises(curve_table.CurveError):
            curve_table.read_curve([])


if __name__ == "__main__":
    unittest.main()
