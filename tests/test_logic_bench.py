import importlib.util
import tempfile
import unittest
from pathlib import Path
from unittest import mock

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "logic_bench.py"
SPEC = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_bench)


class ReadCount(unittest.TestCase):
    def test_count(self):
        text = "FAIL at 100 ns: code 3, expected 4\nfailures = 2\nend\n"
        self.assertEqual(logic_bench.read_count(text, "failures"), 2)

    def test_other_figure_is_not_read(self):
        text = "reset_unknown_outputs = 3\nfailures = 0\n"
        self.assertEqual(logic_bench.read_count(text, "failures"), 0)
        self.assertEqual(logic_bench.read_count(text, "reset_unknown_outputs"), 3)

    def test_bad_logs_fail(self):
        cases = {
            "missing": "all done\n",
            "repeated": "failures = 0\nfailures = 1\n",
            "garbled": "failures = none\n",
            "negative": "failures = -1\n",
            "empty": "",
        }
        for name, text in cases.items():
            with self.subTest(name), self.assertRaises(logic_bench.BenchError):
                logic_bench.read_count(text, "failures")


class RunBench(unittest.TestCase):
    def run_source(self, body):
        with tempfile.TemporaryDirectory() as folder:
            source = Path(folder) / "probe.sv"
            source.write_text(f"module probe;\n    initial begin\n{body}\n    end\nendmodule\n")
            benches = {"probe": {"sources": [str(source)], "plusargs": [], "figure": "failures"}}
            with mock.patch.dict(logic_bench.BENCHES, benches, clear=True):
                return logic_bench.run_bench("probe", Path(folder))

    def test_printed_count(self):
        self.assertEqual(self.run_source('        $display("failures = 3");'), 3)

    def test_fatal_fails(self):
        with self.assertRaises(logic_bench.BenchError):
            self.run_source('        $display("failures = 0");\n        $fatal(1, "stop");')

    def test_compile_error_fails(self):
        with self.assertRaises(logic_bench.BenchError):
            self.run_source('        $display("failures = 0")')

    def test_missing_count_fails(self):
        with self.assertRaises(logic_bench.BenchError):
            self.run_source('        $display("done");')


if __name__ == "__main__":
    unittest.main()
