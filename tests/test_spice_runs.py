import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import spice_runs  # noqa: E402


class LogFailureTest(unittest.TestCase):
    def test_clean_log(self):
        self.assertIsNone(spice_runs.log_failure("Circuit: deck\noffset_1 = 4e-4\n"))

    def test_failures(self):
        for line in ("Error: unknown subckt: latch", "fatal error in ngspice", "Timestep too small; time = 1e-6",
                     "run simulation(s) aborted", "Warning: unable to open file x.spice", "no such command: foo",
                     "undefined parameter [lsb]"):
            with self.subTest(line=line):
                self.assertEqual(spice_runs.log_failure(f"Circuit: deck\n  {line}\ndone\n"), line)

    def test_failed_measure(self):
        log = "Error: measure  t_low  when(WHEN) : out of interval\n"
        self.assertEqual(spice_runs.log_failure(log), log.strip())
        self.assertIsNone(spice_runs.log_failure(log, measures_checked=True))
        self.assertEqual(spice_runs.log_failure(log + "Error: no such vector\n", measures_checked=True),
                         "Error: no such vector")

    def test_command_deck(self):
        deck = spice_runs.command_deck("title line", [Path("/a/header.spice"), Path("body.spice")])
        self.assertEqual(deck, "title line\n.include /a/header.spice\n.include body.spice\n.end\n")


if __name__ == "__main__":
    unittest.main()
