import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "powerdown_starts.py"
sys.path.insert(0, str(ROOT / "scripts"))

from powerdown_starts import start_lines  # noqa: E402

DECK = """test deck
.include cells.spice
Xlow vdd 0 cmp column
Xhigh vdd 0 high_cmp column
"""
CELLS = """.subckt column vdd vss cmp
XM1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
Xlatch vdd vss out cmp latch
Cw1 in vss 1f
.ends column
.subckt latch vdd vss in q
XM1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
XM2 q in mid vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends latch
"""
KIT = """.subckt unused a b
R1 a b 1
.ends unused
"""


class PowerdownStarts(unittest.TestCase):
    def test_every_node_of_each_copy(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "deck.spice").write_text(DECK)
            Path(folder, "cells.spice").write_text(CELLS)
            Path(folder, "kit.spice").write_text(KIT)
            text = start_lines(Path(folder, "deck.spice"), Path(folder, "kit.spice"))
        lines = [line for line in text.splitlines() if line.startswith(".ic")]
        self.assertEqual(lines, [
            ".ic v(cmp)=0", ".ic v(xlow.in)=0", ".ic v(xlow.out)=0", ".ic v(xlow.xlatch.mid)=0",
            ".ic v(high_cmp)={vdd}", ".ic v(xhigh.in)={vdd}", ".ic v(xhigh.out)={vdd}",
            ".ic v(xhigh.xlatch.mid)={vdd}"])

    def test_committed_starts_are_current(self):
        result = subprocess.run([sys.executable, str(SCRIPT), "--check"], capture_output=True, text=True,
                                timeout=60)
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_check_without_kit_fails(self):
        environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
        result = subprocess.run([sys.executable, str(SCRIPT), "--check"], capture_output=True, text=True,
                                env=environment, timeout=60)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("PDK_ROOT", result.stderr)


if __name__ == "__main__":
    unittest.main()
