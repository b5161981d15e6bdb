# ============================================================================
# test_cpu_monitor.py : processor time record of the sign-off runs
# ============================================================================
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import cpu_monitor  # noqa: E402


def stat_line(name, user, system):
    fields = ["S", "1", "2", "3", "0", "-1", "4194304", "10", "0", "0", "0", str(user), str(system)]
    return f"4242 ({name}) " + " ".join(fields + ["0"] * 10)


class CpuSeconds(unittest.TestCase):
    def test_user_and_system_add(self):
        ticks = cpu_monitor.TICKS
        self.assertAlmostEqual(cpu_monitor.cpu_seconds(stat_line("ngspice", 3 * ticks, ticks)), 4.0)
        self.assertAlmostEqual(cpu_monitor.cpu_seconds(stat_line("ngspice", ticks, 3 * ticks)), 4.0)

    def test_name_with_brackets_and_spaces(self):
        ticks = cpu_monitor.TICKS
        self.assertAlmostEqual(cpu_monitor.cpu_seconds(stat_line("a) (b c", 2 * ticks, 0)), 2.0)

    def test_garbled_line_fails(self):
        for text in ("", "4242 ngspice S 1 2", stat_line("x", "u", 1)):
            with self.assertRaises(cpu_monitor.RecordError):
                cpu_monitor.cpu_seconds(text)


class Folders(unittest.TestCase):
    def test_signoff_dir_wins_over_the_working_folder(self):
        environ = "HOME=/root\0SIGNOFF_DIR=/p/build/signoff/tandem/spec/trim/tt\0"
        self.assertEqual(cpu_monitor.run_folder(environ, "/p"), "/p/build/signoff/tandem/spec/trim/tt")
        self.assertEqual(cpu_monitor.run_folder("HOME=/root\0", "/p/build/signoff/tandem/spec/case1/tt"),
                         "/p/build/signoff/tandem/spec/case1/tt")
        self.assertIsNone(cpu_monitor.run_folder("HOME=/root\0", "/tmp"))

    def test_place(self):
        self.assertEqual(cpu_monitor.place("/p/build/signoff/tandem/spec/trim/tt/code4"), ("tandem", "trim", "tt"))
        self.assertEqual(cpu_monitor.place("/p/build/signoff/fw_core/lvs"), ("fw_core", "lvs", "-"))


class Table(unittest.TestCase):
    def test_corners_and_samples_sum_apart(self):
        rows = [("ngspice", 60.0, "/p/build/signoff/tandem/spec/case1/tt"),
                ("ngspice", 120.0, "/p/build/signoff/tandem/spec/case1/ff_hot"),
                ("ngspice", 5.0, "/p/build/signoff/tandem/spec/fw_ratio/tt_sample_1"),
                ("ngspice", 7.0, "/p/build/signoff/tandem/spec/fw_ratio/tt_sample_2")]
        sums = cpu_monitor.table(rows)
        self.assertEqual(sums[("tandem", "case1")], {"tt": 60.0, "ff_hot": 120.0})
        self.assertEqual(sums[("tandem", "fw_ratio")], {"tt": 12.0})

    def test_markdown_sums_each_bench_and_all(self):
        rows = [("ngspice", 60.0, "/p/build/signoff/tandem/spec/case1/tt"),
                ("ngspice", 120.0, "/p/build/signoff/tandem/spec/case1/ff_hot"),
                ("magic", 30.0, "/p/build/signoff/fw_core/drc")]
        lines = cpu_monitor.markdown(cpu_monitor.table(rows)).splitlines()
        self.assertEqual(lines[2], "| fw_core | drc |  |  |  |  | 0.5 | 0.5 |")
        self.assertEqual(lines[3], "| tandem | case1 | 1.0 |  |  | 2.0 |  | 3.0 |")
        self.assertTrue(lines[-1].endswith(" 3.5 |"))

    def test_garbled_or_empty_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "record")
            for text in ("", "1\tngspice\tx\t/p/build/signoff/tandem/spec/a/tt\n", "1\tngspice\t2.0\n"):
                with open(path, "w") as handle:
                    handle.write(text)
                with self.assertRaises(cpu_monitor.RecordError):
                    cpu_monitor.read_record(path)


if __name__ == "__main__":
    unittest.main()
