# ============================================================================
# test_cosim_glue.py : sequencer outputs across rejected steps
# ============================================================================
import concurrent.futures
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "cosim_backup.sp"
PROJECT_GLUE = ROOT / "build" / "cosim" / "sequencer.so"
STOCK_GLUE = ROOT / "build" / "cosim" / "stock" / "sequencer_stock.so"
STRESS_HZ = ("47.3e6", "53.9e6", "61.7e6")


def run_deck(library, stress_hz):
    """Phase faults of the sequencer under test, and the glue's record if it left one."""
    folder = Path(tempfile.mkdtemp(prefix="cosim_backup_"))
    stress = folder / "stress.so"          # its own copy, so that it loads apart
    shutil.copy(STOCK_GLUE, stress)
    deck = DECK.read_text().replace("@DUT@", str(library)).replace("@STRESS@", str(stress))
    (folder / "deck.sp").write_text(deck.replace("@STRESS_HZ@", stress_hz))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise measure.MeasureError(f"ngspice failed in {folder}:\n{done.stdout[-2000:]}")
    vectors = measure.read_raw(folder / "backup.raw")
    time = measure.need(vectors, "time")
    code = measure.phase_code([measure.need(vectors, name) for name in ("ph2", "ph1", "ph0")])
    start = measure.first_cycle(time, code)
    enables = measure.logic_levels([measure.need(vectors, name) for name in ("en1", "en2", "en3", "en4", "en5", "p4")])
    cycles = int((time[-1] - start) // measure.PERIOD)
    faults = measure.phase_faults(time, code, enables, start, measure.cycle_edges(start, 0, cycles))
    record_path = folder / "cosim_glue.txt"
    record = measure.glue_record(record_path) if record_path.exists() else None
    shutil.rmtree(folder)
    return faults, record


class RejectedSteps(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        for library in (PROJECT_GLUE, STOCK_GLUE):
            if not library.exists():
                raise AssertionError(f"{library} is not built (make cosim)")
        with concurrent.futures.ThreadPoolExecutor(max_workers=2 * len(STRESS_HZ)) as pool:
            cls.stock = list(pool.map(lambda hz: run_deck(STOCK_GLUE, hz), STRESS_HZ))
            cls.project = list(pool.map(lambda hz: run_deck(PROJECT_GLUE, hz), STRESS_HZ))

    def test_stock_glue_loses_outputs(self):
        self.assertGreater(sum(faults for faults, _ in self.stock), 0)

    def test_project_glue_loses_none(self):
        self.assertEqual([faults for faults, _ in self.project], [0] * len(STRESS_HZ))

    def test_project_glue_reports_again(self):
        for _, record in self.project:
            self.assertIsNotNone(record)
            self.assertGreater(record["cosim_backups"], 0)
            self.assertGreater(record["cosim_resends"], 0)


if __name__ == "__main__":
    unittest.main()
