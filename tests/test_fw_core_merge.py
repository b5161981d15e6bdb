# ============================================================================
# test_fw_core_merge.py : known answers for the finger merge
# ============================================================================
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import fw_core_merge  # noqa: E402

EXTRACTED = """* cell, extracted by Magic
.subckt cell d g s b
X0 d g s b sg13_hv_pmos ad=2p pd=10u as=3p ps=20u w=10u l=2u pre_layout=0
X1 s g d b sg13_hv_pmos ad=5p pd=30u as=1p ps=4u w=10u l=2u pre_layout=0
X2 d g s b sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=10u l=1u pre_layout=0
X3 b b b b sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=10u l=2u pre_layout=0
X4 d s b rppd l=4u w=1u b=1 ps=0.18u
Cw0 d s 1e-15
.ends cell"""


def devices(lines):
    return [line.split() for line in lines if line.startswith("X") and "sg13_hv_" in line]


def values(words):
    return dict(word.split("=") for word in words if "=" in word)


class Merge(unittest.TestCase):
    def test_fingers_of_one_device_become_one(self):
        merged = fw_core_merge.merge(EXTRACTED.split("\n"))
        found = devices(merged)
        self.assertEqual(len(found), 2)
        first = values(found[0])
        self.assertEqual(found[0][1:5], ["d", "g", "s", "b"])
        self.assertAlmostEqual(float(first["w"]), 20e-6)
        self.assertEqual(first["ng"], "2")
        # X1 is written drain-source swapped, so its as adds to the drain side
        self.assertAlmostEqual(float(first["ad"]), 3e-12)
        self.assertAlmostEqual(float(first["as"]), 8e-12)
        self.assertAlmostEqual(float(first["pd"]), 14e-6)
        self.assertAlmostEqual(float(first["ps"]), 50e-6)

    def test_other_length_stays_apart(self):
        merged = fw_core_merge.merge(EXTRACTED.split("\n"))
        second = values(devices(merged)[1])
        self.assertEqual(second["l"], "1u")
        self.assertAlmostEqual(float(second["w"]), 10e-6)

    def test_dummy_dropped_and_the_rest_kept(self):
        merged = fw_core_merge.merge(EXTRACTED.split("\n"))
        self.assertFalse(any(line.startswith("X3 ") for line in merged))
        self.assertIn("X4 d s b rppd l=4u w=1u b=1 ps=0.18u", merged)
        self.assertIn("Cw0 d s 1e-15", merged)
        self.assertEqual(merged[-1], ".ends cell")

    def test_garbled_input_fails(self):
        with self.assertRaises(ValueError):
            fw_core_merge.merge(["X0 d g s b sg13_hv_nmos w=1u l=1u"])
        broken = EXTRACTED.replace("ad=2p pd=10u", "pd=10u")
        with self.assertRaises(ValueError):
            fw_core_merge.merge(broken.split("\n"))
        with self.assertRaises(ValueError):
            fw_core_merge.merge(EXTRACTED.replace("w=10u l=1u", "w=1x l=1u").split("\n"))


if __name__ == "__main__":
    unittest.main()
