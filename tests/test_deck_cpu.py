# ============================================================================
# test_deck_cpu.py  CPU line of a deck from a made-up process record
# ============================================================================
import os
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

SCRIPT = "benches/lib/deck_cpu.sh"
TICKS = os.sysconf("SC_CLK_TCK")


def record(name, user, system, child_user, child_system):
    """A /proc/PID/stat line with distinct values beside the four read."""
    fields = ["S", "1", "2", "3", "0", "-1", "4194304", "900", "0", "7", "5000",
              str(user), str(system), str(child_user), str(child_system), "20", "0", "1", "0", "86700"]
    return f"4242 ({name}) " + " ".join(fields) + "\n"


class DeckCpu(unittest.TestCase):
    def setUp(self):
        self.scratch = Path(tempfile.mkdtemp(prefix="deck_cpu_"))

    def tearDown(self):
        shutil.rmtree(self.scratch)

    def run_on(self, text):
        path = self.scratch / "stat"
        path.write_text(text)
        return subprocess.run(["sh", SCRIPT, str(path)], capture_output=True, text=True)

    def test_known_ticks(self):
        done = self.run_on(record("ngspice", 1234, 66, 100, 0))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout, f"cpu_deck_s: {1400 / TICKS:.2f}\n")

    def test_name_with_parenthesis_and_spaces(self):
        done = self.run_on(record("odd) name", 10, 2000, 0, 300))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout, f"cpu_deck_s: {2310 / TICKS:.2f}\n")

    def test_own_process(self):
        done = subprocess.run(["sh", SCRIPT, "/proc/self/stat"], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertRegex(done.stdout, r"^cpu_deck_s: \d+\.\d\d\n$")

    def test_missing_file(self):
        done = subprocess.run(["sh", SCRIPT, str(self.scratch / "no_such_stat")], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_garbled_record(self):
        for text in ["", "4242 (ngspice) S 1 2 3\n", record("ngspice", 12, "x", 0, 0)]:
            done = self.run_on(text)
            self.assertNotEqual(done.returncode, 0, text)
            self.assertEqual(done.stdout, "", text)

    def test_no_argument(self):
        done = subprocess.run(["sh", SCRIPT], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
