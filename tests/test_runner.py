# Parallel ngspice runner tests

import math
import tempfile
import threading
import unittest
from pathlib import Path
from unittest import mock

from kaoringstamp import runner, waves

RC_DECK = """RC step of {resistance} and 1 pF
vin in 0 pulse(0 1.8 1n 100p 100p 20n 40n)
r1 in out {resistance}
c1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 20p 12n
wrdata rc.txt v(in) v(out)
echo "threads $num_threads"
.endc
.end
"""

BAD_VECTOR_DECK = RC_DECK.format(resistance="1k").replace("v(in) v(out)", "v(in) v(tap)")

BAD_SUBCIRCUIT_DECK = """Instance of a subcircuit that does not exist
vin in 0 1.8
x1 in 0 no_such_cell
.control
op
.endc
.end
"""


class RunnerTest(unittest.TestCase):

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory(prefix="runner_")
        self.folder = Path(self.scratch.name)

        # stand in for the start-up folder that signoff passes down
        self.userinit = self.folder / "userinit"
        self.userinit.mkdir()
        (self.userinit / ".spiceinit").write_text("set caller_flag=1\n")
        patch = mock.patch.dict("os.environ", {"SPICE_USERINIT_DIR": str(self.userinit)})
        patch.start()
        self.addCleanup(patch.stop)

        # keep these runs out of the cores that running benches share
        pool = mock.patch.object(runner, "POOL", self.folder / "pool")
        pool.start()
        self.addCleanup(pool.stop)

    def tearDown(self):
        self.scratch.cleanup()

    def test_two_rc_runs(self):
        print("runner: two RC decks at once", flush=True)
        decks = {"rc_1k": RC_DECK.format(resistance="1k"), "rc_2k": RC_DECK.format(resistance="2k")}
        runs = runner.run_decks(decks, self.folder / "runs", jobs=2, expected=["rc.txt"])
        self.assertEqual(sorted(runs), ["rc_1k", "rc_2k"])

        for name, tau in (("rc_1k", 1e-9), ("rc_2k", 2e-9)):
            worker = runs[name].folder
            self.assertGreaterEqual(runs[name].cpu_seconds, 0.0)
            self.assertEqual((worker / ".spiceinit").read_text(), "set caller_flag=1\nset num_threads=1\n")
            self.assertIn("threads 1", (worker / "run.log").read_text())

            # a 100 ps ramp into RC crosses half supply tau ln(20 tau/ns (e^(0.1 ns/tau) - 1)) after it starts
            data = waves.read(worker / "rc.txt", ["v(out)"])
            crossing = waves.crossings(data["time"], data["v(out)"], 0.9, "rise")[0]
            expected = 1e-9 + tau * math.log(20 * tau / 1e-9 * math.expm1(1e-10 / tau))
            self.assertAlmostEqual(crossing, expected, delta=5e-12)

    def test_urgent_run(self):
        print("runner: a run named urgent runs and is timed", flush=True)
        runs = runner.run_decks({"rc": RC_DECK.format(resistance="1k")}, self.folder / "runs", urgent=["rc"],
                                pool=self.folder / "pool", expected=["rc.txt"])
        self.assertGreaterEqual(runs["rc"].cpu_seconds, 0.0)
        self.assertIn("threads 1", (runs["rc"].folder / "run.log").read_text())

    def test_core_pool(self):
        print("runner: cores are shared, and the first is kept for urgent runs", flush=True)
        pool = self.folder / "pool"
        stop = threading.Event()
        stop.set()
        with runner.core(False, pool, cores=3) as first, runner.core(False, pool, cores=3) as second:
            self.assertEqual({first, second}, {1, 2})
            with self.assertRaisesRegex(runner.RunError, "waiting for a core"):
                with runner.core(False, pool, cores=3, stop=stop):
                    pass
            with runner.core(True, pool, cores=3) as urgent:
                self.assertEqual(urgent, 0)
                with self.assertRaisesRegex(runner.RunError, "waiting for a core"):
                    with runner.core(True, pool, cores=3, stop=stop):
                        pass
        # released cores are free again, in any order of release
        with runner.core(False, pool, cores=3) as again:
            self.assertEqual(again, 1)

    def test_error_in_log(self):
        print("runner: an ngspice error must raise, with the run and its line", flush=True)
        decks = {"good": RC_DECK.format(resistance="1k"), "bad_vector": BAD_VECTOR_DECK}
        with self.assertRaisesRegex(runner.RunError, r"run bad_vector reported an error: run.log:\d+: Error: no such vector tap"):
            runner.run_decks(decks, self.folder / "runs", jobs=2)

    def test_nonzero_exit(self):
        print("runner: a failed run must raise with its exit status", flush=True)
        with self.assertRaisesRegex(runner.RunError, r"run missing_cell exited with status 1: run.log:\d+: Error: unknown subckt"):
            runner.run_decks({"missing_cell": BAD_SUBCIRCUIT_DECK}, self.folder / "runs", jobs=1)
        with self.assertRaisesRegex(runner.RunError, r"run unset exited with status 1: run.log:\d+: Undefined parameter \[resistance\]"):
            runner.run_decks({"unset": RC_DECK}, self.folder / "runs", jobs=1)

    def test_missing_expected_file(self):
        print("runner: a missing expected file must raise", flush=True)
        decks = {"rc": RC_DECK.format(resistance="1k")}
        with self.assertRaisesRegex(runner.RunError, "run rc left no rc_slow.txt"):
            runner.run_decks(decks, self.folder / "runs", jobs=1, expected={"rc": ["rc.txt", "rc_slow.txt"]})

    def test_stale_file_cleared(self):
        print("runner: a file left by an earlier run must not count", flush=True)
        worker = self.folder / "runs" / "bad_vector"
        worker.mkdir(parents=True)
        (worker / "tap.txt").write_text("left from an earlier run\n")
        deck = BAD_VECTOR_DECK.replace("wrdata rc.txt", "wrdata tap.txt")
        with self.assertRaisesRegex(runner.RunError, "bad_vector"):
            runner.run_decks({"bad_vector": deck}, self.folder / "runs", jobs=1, expected=["tap.txt"])
        self.assertFalse((worker / "tap.txt").exists())

    def test_arguments(self):
        print("runner: bad arguments must fail before anything runs", flush=True)
        deck = RC_DECK.format(resistance="1k")
        with self.assertRaisesRegex(ValueError, "no decks"):
            runner.run_decks({}, self.folder)
        with self.assertRaisesRegex(ValueError, "plain folder name"):
            runner.run_decks({"../rc": deck}, self.folder)
        with self.assertRaisesRegex(ValueError, "positive integer"):
            runner.run_decks({"rc": deck}, self.folder, jobs=0)
        with self.assertRaisesRegex(ValueError, "urgent names unknown runs"):
            runner.run_decks({"rc": deck}, self.folder, urgent=["other"])
        with self.assertRaisesRegex(ValueError, "unknown runs"):
            runner.run_decks({"rc": deck}, self.folder, expected={"other": ["rc.txt"]})
        with self.assertRaisesRegex(ValueError, "not one string"):
            runner.run_decks({"rc": deck}, self.folder, expected="rc.txt")
        self.assertFalse((self.folder / "rc").exists())


if __name__ == "__main__":
    unittest.main()
