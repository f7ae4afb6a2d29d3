# ============================================================================
# test_cpu_report.py  CPU report on a made-up sign-off run
# ============================================================================
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SCRIPT = "scripts/cpu_report.py"
CASE = Path("tests/cases/cpu_run")


def report(*folders):
    done = subprocess.run([sys.executable, SCRIPT, *map(str, folders)], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


class CpuReport(unittest.TestCase):
    def setUp(self):
        self.scratch = Path(tempfile.mkdtemp(prefix="cpu_report_"))
        self.run = self.scratch / "run"
        shutil.copytree(CASE, self.run)

    def tearDown(self):
        shutil.rmtree(self.scratch)

    def edit(self, name, old, new):
        path = self.run / name
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))

    # ------------------------------------------------------------ known answer
    def test_known_run(self):
        status, output = report(CASE)
        self.assertEqual(status, 0, output)
        # ctle at tt with two samples 12.50 + 3.25 + 4.75, at ss_hot 20.00,
        # model 0.1 + 100.4 + 50.0, the fault's ctle rerun 11.00
        self.assertRegex(output, r"bench ctle +ctle +tt +3 +20\.5\n")
        self.assertRegex(output, r"bench ctle +ctle +ss_hot +1 +20\.0\n")
        self.assertRegex(output, r"bench model +model +tt +1 +150\.5\n")
        self.assertRegex(output, r"fault ctle_cs_to_ground +ctle +tt +1 +11\.0\n")
        self.assertRegex(output, r"bench ctle +40\.5 s")
        self.assertRegex(output, r"fault steer_to_wrong_trim +no bench run, 42\.5 s wall")
        self.assertIn("CPU of every bench and fault run: 202.0 s, 3.4 of 200 CPU-min (within the budget)", output)

    def test_two_runs_add_up(self):
        status, output = report(CASE, CASE)
        self.assertEqual(status, 0, output)
        self.assertIn("CPU of every bench and fault run: 404.0 s", output)

    # ------------------------------------------------------------ runs that must fail
    def test_run_without_figure(self):
        self.edit("spec/ctle/ss_hot/run.log", "cpu_deck_s: 20.00\n", "")
        status, output = report(self.run)
        self.assertEqual(status, 1, output)
        self.assertIn("ss_hot/run.log: no CPU figure", output)
        self.assertIn("1 runs without a CPU figure", output)

    def test_fault_run_without_figure(self):
        self.edit("faults/ctle_cs_to_ground/run/spec/ctle/tt/run.log", "cpu_deck_s: 11.00\n", "")
        status, output = report(self.run)
        self.assertEqual(status, 1, output)
        self.assertIn("ctle_cs_to_ground/run/spec/ctle/tt/run.log: no CPU figure", output)

    def test_run_without_log(self):
        (self.run / "spec/ctle/tt_sample_2/run.log").unlink()
        status, output = report(self.run)
        self.assertEqual(status, 1, output)
        self.assertIn("tt_sample_2: no run.log or command.log", output)

    def test_garbled_deck_line(self):
        self.edit("spec/ctle/tt/run.log", "cpu_deck_s: 12.50", "cpu_deck_s: 12.5.0")
        status, output = report(self.run)
        self.assertEqual(status, 1, output)
        self.assertIn("garbled CPU line 'cpu_deck_s: 12.5.0'", output)

    def test_garbled_step_line(self):
        self.edit("spec/model/tt/command.log", "cpu_model_s = 50.0", "cpu_model_s = fifty")
        status, output = report(self.run)
        self.assertEqual(status, 1, output)
        self.assertIn("garbled CPU line", output)

    def test_negative_figure(self):
        self.edit("spec/ctle/tt_sample_1/run.log", "cpu_deck_s: 3.25", "cpu_deck_s: -3.25")
        status, output = report(self.run)
        self.assertEqual(status, 1, output)

    def test_total_against_steps(self):
        self.edit("spec/model/tt/command.log", "cpu_frontend_s = 100.4\n", "")
        status, output = report(self.run)
        self.assertEqual(status, 1, output)
        self.assertIn("cpu_bench_total 150.5 s against 50.1 s in its steps", output)

    def test_fault_without_run(self):
        (self.run / "faults/steer_to_wrong_trim/run/report.json").unlink()
        status, output = report(self.run)
        self.assertEqual(status, 1, output)
        self.assertIn("fault steer_to_wrong_trim reran no bench", output)

    def test_missing_report(self):
        (self.run / "report.json").unlink()
        status, output = report(self.run)
        self.assertEqual(status, 1, output)
        self.assertIn("no report.json", output)

    def test_garbled_report(self):
        (self.run / "report.json").write_text('{"checks": ')
        status, output = report(self.run)
        self.assertEqual(status, 1, output)
        self.assertIn("unreadable", output)

    def test_no_folder(self):
        status, output = report()
        self.assertEqual(status, 2, output)


if __name__ == "__main__":
    unittest.main()
