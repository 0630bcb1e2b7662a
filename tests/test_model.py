import importlib.util
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model", ROOT / "scripts" / "model.py")
model = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model)
FigureError = sys.modules["figures"].FigureError
RunLog = sys.modules["figures"].RunLog
Table = sys.modules["figures"].Table

IDEAL = ROOT / "tests" / "cases" / "model_params_ideal.txt"
SUPPLY = 1.4
LSB = (SUPPLY - 0.04) / 256
SLOPE = LSB / 20e-9  # V/s


# HELPERS

def centre(code):
    return 0.02 + (code + 0.5) * LSB


def log_text(values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


class FolderCase(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def log(self, values, name="run"):
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        (folder / "run.log").write_text(log_text(values) if isinstance(values, dict) else values)
        return RunLog(folder)


# CHARACTERISATION

def offset_values(offsets):
    values = {}
    for index, (level, offset) in enumerate(offsets, 1):
        values.update({f"level_{index}": level, f"offset_{index}": offset, f"t_{index}": 5e-6,
                       f"window_start_{index}": 2e-6, f"window_stop_{index}": 22e-6})
    return values


def delay_values(levels, from_source):
    values = {}
    for index, (level, time) in enumerate(zip(levels, from_source), 1):
        values.update({f"level_{index}": level, f"t_source_{index}": 2e-6, f"t_out_{index}": 2e-6 + time,
                       f"from_source_{index}": time, f"slope_{index}": SLOPE})
    return values


class CharacterisationTest(FolderCase):
    def test_offsets_and_delays(self):
        # +1 LSB of offset is crossed 20 ns after the sources cross, so 55 ns from the sources is 35 ns
        offsets = [(centre(0), LSB), (centre(128), -0.5 * LSB), (centre(253), 0.0)]
        found = model.read_offsets(self.log(offset_values(offsets)))
        self.assertEqual(found, offsets)
        levels = [level for level, _ in offsets]
        delays = model.read_delays(self.log(delay_values(levels, [55e-9, 25e-9, 31e-9]), "delay"), found)
        for (level, delay), expected in zip(delays, [35e-9, 35e-9, 31e-9]):
            self.assertAlmostEqual(delay, expected, delta=1e-13)

    def test_offset_outside_window(self):
        values = offset_values([(centre(0), 0.001), (centre(128), 0.0)])
        values["t_2"] = -1
        with self.assertRaisesRegex(FigureError, "outside the slow window"):
            model.read_offsets(self.log(values))

    def test_bad_characterisation(self):
        offsets = [(centre(0), 0.001), (centre(128), 0.0)]
        levels = [level for level, _ in offsets]
        cases = {
            "at least 2": offset_values(offsets[:1]),
            "no value for offset_2": {name: value for name, value in offset_values(offsets).items()
                                      if name != "offset_2"},
            "cannot read": {**offset_values(offsets), "offset_1": "0.00x1"},
            "failed": {**offset_values(offsets), "offset_2": "failed"},
        }
        for fragment, values in cases.items():
            with self.subTest(fragment):
                with self.assertRaisesRegex(FigureError, fragment):
                    model.read_offsets(self.log(values))

        delay_cases = {
            "t_out_2 is not positive": {**delay_values(levels, [30e-9, 30e-9]), "t_out_2": -1},
            "the offset's is": delay_values([levels[0], levels[1] + 0.001], [30e-9, 30e-9]),
            "1 delay levels against 2": delay_values(levels[:1], [30e-9]),
            "not positive": delay_values(levels, [30e-9, 1e-9]),
        }
        measured = [(levels[0], 0.001), (levels[1], 0.001)]
        for fragment, values in delay_cases.items():
            with self.subTest(fragment):
                with self.assertRaisesRegex(FigureError, fragment):
                    model.read_delays(self.log(values, "delay"), measured)


# WAKE-UP

def bias_table(folder, time_constants, rise=2e-6, stop=10e-6, step=2e-9, enable_edges=(2e-6,)):
    names = ["time", "v(xadc.bias_en_b)"] + [f"v({node})" for node in model.WAKE_NODES]
    starts = {"nbias": 0.0, "pbias": 1.4, "vpre": 1.4, "vaz": 1.4, "vtrip": 1.4}
    finals = {"nbias": 0.45, "pbias": 0.9, "vpre": 1.0, "vaz": 0.6, "vtrip": 0.65}
    lines = [" ".join(names)]
    for index in range(int(stop / step) + 1):
        time = index * step
        enabled = sum(time >= edge for edge in enable_edges) % 2
        row = [time, 1.4 * enabled]
        for node in model.WAKE_NODES:
            name = node.split(".")[-1]
            age = max(time - rise, 0.0)
            row.append(finals[name] + (starts[name] - finals[name]) * math.exp(-age / time_constants[name]))
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path = folder / "bias.txt"
    path.write_text("\n".join(lines) + "\n")
    return Table(path)


class WakeTest(FolderCase):
    def test_slowest_node_both_orders(self):
        # vpre falls 0.4 V with 150 ns, so it stays outside 1 mV for 150 ns * ln(400)
        for slow, fast in (("vpre", "vaz"), ("vaz", "vpre")):
            with self.subTest(slow=slow):
                constants = {"nbias": 20e-9, "pbias": 30e-9, "vtrip": 40e-9, slow: 150e-9, fast: 100e-9}
                swing = 0.4 if slow == "vpre" else 0.8
                wake = model.wake_time(bias_table(self.folder, constants), 1.4)
                self.assertAlmostEqual(wake, 150e-9 * math.log(swing / 1e-3), delta=2e-9)

    def test_unsettled_and_bad_tables(self):
        constants = {"nbias": 20e-9, "pbias": 30e-9, "vpre": 2e-6, "vaz": 100e-9, "vtrip": 40e-9}
        with self.assertRaisesRegex(FigureError, "xadc.vpre still moves"):
            model.wake_time(bias_table(self.folder, constants), 1.4)
        constants["vpre"] = 150e-9
        with self.assertRaisesRegex(FigureError, "rises 2 times"):
            model.wake_time(bias_table(self.folder, constants, enable_edges=(1e-6, 1.5e-6, 2e-6)), 1.4)
        with self.assertRaisesRegex(FigureError, "rises 0 times"):
            model.wake_time(bias_table(self.folder, constants), 3.0)
        path = self.folder / "bias.txt"
        path.write_text(path.read_text().replace("v(xadc.vaz)", "v(xadc.vazz)"))
        with self.assertRaisesRegex(FigureError, "no column xadc.vaz"):
            model.wake_time(Table(path), 1.4)


class ParameterFileTest(FolderCase):
    def characterise(self, supply=SUPPLY):
        offsets = [(centre(0), 0.0008), (centre(253), -0.0006)]
        levels = [level for level, _ in offsets]
        self.log(offset_values(offsets), "offset")
        self.log(delay_values(levels, [38e-9, 30e-9]), "delay")
        self.log({"supply": supply, "logic_supply": 1.4}, "wakeup")
        constants = {"nbias": 20e-9, "pbias": 30e-9, "vpre": 150e-9, "vaz": 100e-9, "vtrip": 40e-9}
        bias_table(self.folder / "wakeup", constants)
        corner = SimpleNamespace(folder=self.folder, name="tt", supply=SUPPLY)
        folders = {name: self.folder / name for name in ("offset", "delay", "wakeup")}
        return model.characterise(corner, folders)

    def test_figures_and_file(self):
        path, figures = self.characterise()
        figures = dict(figures)
        self.assertAlmostEqual(figures["offset_1_mv"], 0.8)
        self.assertAlmostEqual(figures["offset_2_mv"], -0.6)
        self.assertAlmostEqual(figures["delay_1_ns"], 38 - 0.8 / (LSB * 1e3) * 20, places=6)
        self.assertAlmostEqual(figures["delay_2_ns"], 30 + 0.6 / (LSB * 1e3) * 20, places=6)
        self.assertAlmostEqual(figures["wake_us"], 0.15 * math.log(0.4 / 1e-3), delta=0.002)
        lines = path.read_text().splitlines()
        self.assertEqual([line.split()[0] for line in lines[1:]], ["wake_s"] + ["offset"] * 2 + ["delay"] * 2)

        # the model reads what was written, and its delays from the sources of 1.7 to 1.9 clocks,
        # inside the band, read k at the centres
        codes = model.run_model(self.folder, path, [centre(5), centre(128)], SUPPLY)
        self.assertEqual(codes, [5, 128])

    def test_other_supply(self):
        with self.assertRaisesRegex(FigureError, "not SIGNOFF_VDD"):
            self.characterise(supply=1.5)


# CODES TO FIGURES

def sweep_codes(levels, transitions):
    return [sum(level >= transition for transition in transitions) for level in levels]


class TransferTest(unittest.TestCase):
    def test_sweep_grid(self):
        levels, centres = model.sweep_levels(SUPPLY)
        self.assertGreaterEqual(levels[0], 0.0)
        self.assertLess(levels[0], LSB / 16)
        self.assertLessEqual(levels[-1], SUPPLY)
        self.assertGreater(levels[-1], SUPPLY - LSB / 16)
        for code in (0, 1, 128, 255):
            self.assertAlmostEqual(levels[centres[code]], centre(code), delta=1e-12)

    def test_centre_errors_both_orders(self):
        # the larger error first and last, above and below the rest
        for moves in ({40: 3, 200: -1}, {40: -1, 200: 3}, {40: -3, 200: 1}):
            with self.subTest(moves=moves):
                codes = list(range(256))
                for code, move in moves.items():
                    codes[code] += move
                errors, offset, largest = model.centre_errors(codes)
                self.assertEqual([errors[40], errors[200]], [moves[40], moves[200]])
                self.assertAlmostEqual(offset, sum(moves.values()) / 256)
                self.assertAlmostEqual(largest, 3 - 2 / 256)

    def test_largest_difference_both_orders(self):
        transistor = [1, 251, 65, 193, 129]
        for model_codes, expected in (([1, 250, 65, 195, 129], 2), ([1, 254, 65, 192, 129], 3),
                                      ([4, 251, 65, 193, 127], 3), ([1, 251, 65, 193, 129], 0)):
            with self.subTest(model_codes=model_codes):
                self.assertEqual(model.largest_difference(transistor, model_codes), expected)
                self.assertEqual(model.largest_difference(model_codes, transistor), expected)
        with self.assertRaisesRegex(FigureError, "5 transistor codes against 4 model codes"):
            model.largest_difference(transistor, transistor[:4])
        with self.assertRaisesRegex(FigureError, "0 transistor codes"):
            model.largest_difference([], [])

    def test_common_offset_with_saturation(self):
        # k + 1 everywhere but 255, which saturates
        errors, offset, largest = model.centre_errors([min(code + 1, 255) for code in range(256)])
        self.assertAlmostEqual(offset, 255 / 256)
        self.assertAlmostEqual(largest, 255 / 256)
        with self.assertRaisesRegex(FigureError, "expected 256"):
            model.centre_errors(list(range(255)))

    def search(self, transitions):
        levels, _ = model.sweep_levels(SUPPLY)
        brackets = model.transition_brackets(levels, sweep_codes(levels, transitions))
        return model.transition_levels(brackets, lambda middles: sweep_codes(middles, transitions))

    def test_search_finds_transitions(self):
        # transitions at an odd fraction of the grid step, found to within 1/256 LSB
        transitions = [0.02 + (code - 0.6 + 0.037 * (code % 7)) * LSB for code in range(1, 256)]
        found = self.search(transitions)
        self.assertEqual(len(found), 255)
        for level, transition in zip(found, transitions):
            self.assertLessEqual(abs(level - transition), LSB / 256 + 1e-12)
        self.assertLessEqual(abs(model.linearity(found)[0] - model.linearity(transitions)[0]), 1 / 128)

    def test_linearity_both_orders(self):
        # one transition late and one early by different amounts, in both orders
        for shifts, inl, dnl in (({100: 0.3, 200: -0.2}, 0.3, 0.3), ({100: -0.2, 200: 0.3}, 0.3, 0.3),
                                 ({60: 0.15, 61: -0.15}, 0.15, 0.3)):
            with self.subTest(shifts=shifts):
                transitions = [0.02 + (code - 0.6 + shifts.get(code, 0)) * LSB for code in range(1, 256)]
                got_inl, got_dnl = model.linearity(self.search(transitions))
                self.assertAlmostEqual(got_inl, inl, delta=1 / 128)
                self.assertAlmostEqual(got_dnl, dnl, delta=1 / 128)

    def test_gain_and_offset_leave_no_inl(self):
        transitions = [0.03 + code * LSB * 0.98 for code in range(1, 256)]
        inl, dnl = model.linearity(transitions)
        self.assertAlmostEqual(inl, 0.0, delta=1e-9)
        self.assertAlmostEqual(dnl, 0.0, delta=1e-9)
        with self.assertRaisesRegex(FigureError, "does not lie above"):
            model.linearity(list(reversed(transitions)))

    def test_codes_beyond_the_range(self):
        # the lowest level already reads 3 and code 255 never appears, so codes 0, 1, 2 and 254 have
        # no width and transitions 1 to 3 and 255 sit at the ends of the sweep
        levels, _ = model.sweep_levels(SUPPLY)
        transitions = [levels[0] - LSB] * 3 + [0.02 + (code - 0.6) * LSB for code in range(4, 255)] + [2.0]
        codes = sweep_codes(levels, transitions)
        self.assertEqual((codes[0], max(codes)), (3, 254))
        found = model.transition_levels(model.transition_brackets(levels, codes),
                                        lambda middles: sweep_codes(middles, transitions))
        self.assertEqual(found[:3], [levels[0]] * 3)
        self.assertEqual(found[-1], levels[-1])
        placed = [levels[0]] * 3 + transitions[3:-1] + [levels[-1]]
        for got, expected in zip(model.linearity(found), model.linearity(placed)):
            self.assertAlmostEqual(got, expected, delta=1 / 128)
        self.assertGreater(model.linearity(found)[1], 1.0)


class CodeFileTest(FolderCase):
    def test_read_codes(self):
        path = self.folder / "codes.txt"
        levels = [centre(3), centre(200)]
        path.write_text(f"0 {levels[0]:.12e} 4\n1 {levels[1]:.12e} 201\n")
        self.assertEqual(model.read_codes(path, levels), [4, 201])
        cases = {
            "code x": f"0 {levels[0]:.12e} x\n1 {levels[1]:.12e} 201\n",
            "1 codes for 2 levels": f"0 {levels[0]:.12e} 4\n",
            "not 'index level code'": f"0 {levels[0]:.12e} 4\n2 {levels[1]:.12e} 201\n",
            "has level": f"0 {levels[0]:.12e} 4\n1 0.5x 201\n",
            "converted": f"0 {levels[0]:.12e} 4\n1 {levels[1] + 1e-6:.12e} 201\n",
            "code 256": f"0 {levels[0]:.12e} 4\n1 {levels[1]:.12e} 256\n",
        }
        for fragment, text in cases.items():
            with self.subTest(fragment):
                path.write_text(text)
                with self.assertRaisesRegex(FigureError, fragment):
                    model.read_codes(path, levels)
        with self.assertRaisesRegex(FigureError, "cannot read"):
            model.read_codes(self.folder / "none.txt", levels)


# MODEL IN ICARUS

class ModelTest(FolderCase):
    def parameters(self, offset=0.0, delay=30e-9, wake=1e-6, extra=""):
        path = self.folder / "params.txt"
        path.write_text(f"wake_s {wake}\noffset 0.0 {offset}\noffset 1.4 {offset}\n"
                        f"delay 0.0 {delay}\ndelay 1.4 {delay}\n{extra}")
        return path

    def test_ideal_centres(self):
        codes = [0, 1, 100, 254, 255]
        found = model.run_model(self.folder, IDEAL, [centre(code) for code in codes], SUPPLY)
        self.assertEqual(found, [0, 1, 100, 254, 255])

    def test_offset_and_delay_move_codes(self):
        # a crossing 1 LSB later, by offset or by one more clock of delay, reads one code higher
        levels = [centre(10), centre(150)]
        self.assertEqual(model.run_model(self.folder, self.parameters(), levels, SUPPLY), [10, 150])
        self.assertEqual(model.run_model(self.folder, self.parameters(offset=LSB), levels, SUPPLY), [11, 151])
        self.assertEqual(model.run_model(self.folder, self.parameters(offset=-LSB), levels, SUPPLY), [9, 149])
        self.assertEqual(model.run_model(self.folder, self.parameters(delay=50e-9), levels, SUPPLY), [11, 151])

    def test_coarse_ramp_is_interpolated(self):
        # 1.5 clocks of delay put each transition on a code's lower edge
        levels = [0.02 + (code + side) * LSB for code in (30, 31, 200) for side in (-0.02, 0.02)]
        for step in (1, 2.5, 10):
            with self.subTest(step=step):
                found = model.run_model(self.folder, IDEAL, levels, SUPPLY, ramp_step_ns=step)
                self.assertEqual(found, [29, 30, 30, 31, 199, 200])

    def test_early_conversion_is_unknown(self):
        with self.assertRaisesRegex(FigureError, "line 1 has code x"):
            model.run_model(self.folder, self.parameters(wake=5e-6), [centre(10), centre(20)], SUPPLY)
        path = self.folder / "model_codes.txt"
        self.assertEqual(path.read_text().splitlines()[1].split()[2], "20")

    def fails(self, parameters, fragment, ramp_step_ns=model.RAMP_STEP_NS):
        with self.assertRaisesRegex(model.SimulationError, "vvp exited"):
            model.run_model(self.folder, parameters, [centre(10)], SUPPLY, ramp_step_ns)
        self.assertIn(fragment, (self.folder / "model.log").read_text())

    def test_bad_level_file(self):
        model.run_model(self.folder, IDEAL, [centre(10)], SUPPLY)
        levels = self.folder / "garbled.txt"
        levels.write_text(f"{centre(10)}\n\n0.5x\n")
        done = subprocess.run(["vvp", "-n", str(self.folder / "model.vvp"), f"+havenslope_params={IDEAL}",
                               f"+vdd={SUPPLY}", f"+levels={levels}", f"+codes={self.folder / 'out.txt'}"],
                              capture_output=True, text=True, timeout=60)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("garbled.txt:3: expected one level", done.stdout)

    def test_ramp_off_the_clock_edges(self):
        self.fails(IDEAL, "does not divide half a clock", ramp_step_ns=20)

    def test_bad_parameters(self):
        self.fails(self.parameters(extra="gain 1.0\n"), "unknown item 'gain'")
        self.fails(self.parameters(extra="offset 0.5x 0.0\n"), "cannot read '0.5x'")
        self.fails(self.parameters(extra="delay 1.5\n"), "expected a level and a value")
        self.fails(self.parameters(extra="delay 0.7 3e-8\n"), "levels must rise")
        self.fails(self.parameters(extra="wake_s 1e-6\n"), "one wake_s line")
        path = self.folder / "params.txt"
        path.write_text("wake_s 1e-6\noffset 0.0 0.0\ndelay 0.0 3e-8\ndelay 1.4 3e-8\n")
        self.fails(path, "at least 2 offset and 2 delay points")
        path.write_text("offset 0.0 0.0\noffset 1.4 0.0\ndelay 0.0 3e-8\ndelay 1.4 3e-8\n")
        self.fails(path, "has no wake_s")
        self.fails(self.folder / "absent.txt", "cannot read")


class CommandLineTest(unittest.TestCase):
    def test_outside_signoff_and_unknown_bench(self):
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        for arguments, fragment in ((["model"], "SIGNOFF_DIR"), (["agreement"], "SIGNOFF_HEADER"),
                                    (["levels"], "usage"), ([], "usage")):
            with self.subTest(arguments=arguments):
                result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model.py"), *arguments],
                                        capture_output=True, text=True, env=environment, timeout=20)
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(result.stdout, "")
                self.assertIn(fragment, result.stderr)


if __name__ == "__main__":
    unittest.main()
