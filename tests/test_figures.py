import cmath
import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "figures.py"
SUPPLY = 1.5
LOGIC_SUPPLY = 1.6  # apart from the analog supply, so a wrong threshold shows
EDGE_S = 0.2e-9
HOLD_S = 100e-9  # valid high time; the code is scrambled when valid falls


# HELPERS

def level_for(ideal, supply=SUPPLY):
    return 0.020 + (ideal + 0.5) * (supply - 0.040) / 256


def log_text(values):
    return "".join(
        f"{name} = {value}\n" if isinstance(value, str) else f"{name} = {value:.10e}\n"
        for name, value in values.items())


def level_at(changes, time, high):
    level = 0.0
    for start, state in changes:
        target = high * state
        if time <= start:
            break
        if time >= start + EDGE_S:
            level = target
        else:
            level += (target - level) * (time - start) / EDGE_S
            break
    return level


def digital_text(signals, stop, high=LOGIC_SUPPLY):
    times = {0.0, stop}
    for changes in signals.values():
        for start, _ in changes:
            times.update((start, start + EDGE_S))
    lines = [" time " + " ".join(signals)]
    for time in sorted(times):
        row = [time] + [level_at(changes, time, high) for changes in signals.values()]
        lines.append(" " + " ".join(f"{value:.9e}" for value in row))
    return "\n".join(lines) + "\n"


def code_signals(code_changes):
    return {f"code{bit}": [(time, (code >> bit) & 1) for time, code in code_changes]
            for bit in range(8)}


def conversion_signals(codes, start=1e-6, period=1e-6):
    valid, code_changes = [], []
    for index, code in enumerate(codes):
        rise = start + index * period
        valid += [(rise, 1), (rise + HOLD_S, 0)]
        code_changes += [(rise, code), (rise + HOLD_S, 255 - code)]
    signals = {"v(valid)": valid}
    signals.update(code_signals(code_changes))
    return signals, start + len(codes) * period


def conversion_files(codes, errors, level_count=None):
    signals, stop = conversion_signals(codes)
    values = {"supply": SUPPLY, "logic_supply": LOGIC_SUPPLY}
    for index, (code, error) in enumerate(zip(codes, errors), 1):
        values[f"level_{index}"] = level_for(code - error)
    for index in range(len(codes) + 1, (level_count or len(codes)) + 1):
        values[f"level_{index}"] = level_for(100)
    return {"run.log": log_text(values), "digital.txt": digital_text(signals, stop)}


def run_figures(bench, files, through_environment=False):
    with tempfile.TemporaryDirectory() as folder:
        for name, text in files.items():
            Path(folder, name).write_text(text)
        command = [sys.executable, str(SCRIPT), bench]
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        if through_environment:
            environment["SIGNOFF_DIR"] = folder
        else:
            command.append(folder)
        result = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=20)
    figures = {}
    if result.returncode == 0:
        for line in result.stdout.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


class FigureCase(unittest.TestCase):
    def figures(self, bench, files, through_environment=False):
        result, figures = run_figures(bench, files, through_environment)
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures

    def fails(self, bench, files, fragment):
        result, _ = run_figures(bench, files)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertEqual(result.stdout, "")
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)
        self.assertIn(fragment, result.stderr)

    def assertFigures(self, figures, expected, places=4):
        for name, value in expected.items():
            self.assertAlmostEqual(figures[name], value, places=places, msg=name)


# CONVERT AND LEVELS

class ConvertTest(FigureCase):
    def test_known_errors_both_orders(self):
        for codes, errors in (([65, 190], [0.7, -1.5]), ([190, 65], [-1.5, 0.7])):
            with self.subTest(codes=codes):
                figures = self.figures("convert", conversion_files(codes, errors))
                self.assertFigures(figures, {
                    "code_1": codes[0], "code_2": codes[1],
                    "ideal_code_1": codes[0] - errors[0], "ideal_code_2": codes[1] - errors[1],
                    "error_lsb_1": errors[0], "error_lsb_2": errors[1],
                    "max_abs_error_lsb": 1.5, "valid_edges": 2})

    def test_ideal_code_saturates(self):
        # 0 V and vdd lie beyond the ramp, so their ideal codes are 0 and 255
        files = conversion_files([2, 253], [0, 0])
        files["run.log"] = log_text({"supply": SUPPLY, "logic_supply": LOGIC_SUPPLY,
                                     "level_1": 0.0, "level_2": SUPPLY})
        figures = self.figures("convert", files)
        self.assertFigures(figures, {"ideal_code_1": 0, "ideal_code_2": 255, "error_lsb_1": 2,
                                     "error_lsb_2": -2, "max_abs_error_lsb": 2})

    def test_signoff_dir(self):
        figures = self.figures("convert", conversion_files([128], [0.25]), through_environment=True)
        self.assertFigures(figures, {"code_1": 128, "error_lsb_1": 0.25, "valid_edges": 1})

    def test_count_mismatch(self):
        self.fails("convert", conversion_files([65, 190], [0, 0], level_count=3), "3 levels")

    def test_no_edge(self):
        files = conversion_files([65], [0])
        files["digital.txt"] = digital_text({"valid": [], **code_signals([])}, 2e-6)
        self.fails("convert", files, "valid never rises")

    def test_missing_and_garbled_input(self):
        files = conversion_files([65, 190], [0, 0])
        self.fails("convert", {"run.log": files["run.log"]}, "digital.txt")
        self.fails("convert", {"digital.txt": files["digital.txt"]}, "run.log")
        self.fails("convert", {**files, "run.log": files["run.log"].replace("level_1", "level_3")},
                   "not numbered")
        self.fails("convert", {**files, "run.log": files["run.log"].replace("supply", "supplx", 1)},
                   "no value for supply")
        self.fails("convert", {**files, "run.log": files["run.log"] + "logic_supply = failed\n"},
                   "logic_supply failed")
        lines = files["digital.txt"].splitlines()
        garbled = "\n".join(lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:])
        self.fails("convert", {**files, "digital.txt": garbled}, "line 6")
        short = "\n".join(lines[:5] + [lines[5].rsplit(" ", 1)[0]] + lines[6:])
        self.fails("convert", {**files, "digital.txt": short}, "line 6 has 9 values")
        not_number = "\n".join(lines[:5] + [lines[5].replace("0.000000000e+00", "nan", 1)] + lines[6:])
        self.fails("convert", {**files, "digital.txt": not_number}, "not a finite number")


class LevelsTest(FigureCase):
    def test_review_case_and_other_order(self):
        cases = (
            ([1, 1, 1, 1, -4], 0.0, 4.0),
            ([2.7, 1.2, 0.2, 1.2, 1.2], 1.3, 1.4),
        )
        codes = [20, 70, 128, 180, 235]
        for errors, offset, worst in cases:
            with self.subTest(errors=errors):
                figures = self.figures("levels", conversion_files(codes, errors))
                expected = {f"error_lsb_{index}": error for index, error in enumerate(errors, 1)}
                expected.update(common_offset_lsb=offset, max_error_lsb=worst)
                self.assertFigures(figures, expected)

    def test_wrong_level_count(self):
        self.fails("levels", conversion_files([20, 70, 128, 180], [0, 0, 0, 0]), "expected 5")


# WAKEUP

WAKE_1, SLEEP, WAKE_2, WAKE_STOP = 0.2e-6, 3.6e-6, 3.9e-6, 7.5e-6


def wakeup_files(codes, ready_us=(2.56, 2.56), ideals=(102.25, 250.5), stray=None):
    ready_1 = WAKE_1 + ready_us[0] * 1e-6
    ready_2 = WAKE_2 + (ready_us[1] or 2.56) * 1e-6
    pd = [(0.0, 1), (WAKE_1, 0), (SLEEP, 1), (WAKE_2, 0)]
    ready = [(ready_1, 1), (SLEEP, 0)] + ([(ready_2, 1)] if ready_us[1] else [])
    rises = [ready_1 + 0.2e-6 * index for index in range(1, len(codes[0]) + 1)]
    rises += [ready_2 + 0.2e-6 * index for index in range(1, len(codes[1]) + 1)]
    if stray is not None:
        rises.append(stray)
    valid, code_changes = [], []
    for rise, code in zip(sorted(rises), [*codes[0], *codes[1], 77]):
        valid += [(rise, 1), (rise + HOLD_S, 0)]
        code_changes += [(rise, code), (rise + HOLD_S, 255 - code)]
    signals = {"pd": pd, "v(ready)": ready, "valid": valid, **code_signals(code_changes)}
    values = {"supply": SUPPLY, "logic_supply": LOGIC_SUPPLY}
    values.update({f"level_{index}": level_for(ideal) for index, ideal in enumerate(ideals, 1)})
    return {"run.log": log_text(values), "digital.txt": digital_text(signals, WAKE_STOP)}


class WakeupTest(FigureCase):
    def test_known_wakeups_both_orders(self):
        cases = (
            (([100, 103, 102], [249, 251]), (2.56, 2.4), 2, 0.5),
            (([105, 101, 102], [252, 254]), (2.4, 2.56), 3, 3.5),
        )
        for codes, ready_us, shift, worst in cases:
            with self.subTest(codes=codes):
                figures = self.figures("wakeup", wakeup_files(codes, ready_us))
                self.assertFigures(figures, {
                    "ready_us_1": ready_us[0], "ready_us_2": ready_us[1], "ready_us": 2.56,
                    "first_code_1": codes[0][0], "last_code_1": 102,
                    "first_code_2": codes[1][0], "last_code_2": codes[1][-1],
                    "code_shift_lsb": shift,
                    "settled_error_lsb_1": -0.25, "settled_error_lsb_2": codes[1][-1] - 250.5,
                    "settled_abs_error_lsb": worst})

    def test_worst_error_sign(self):
        figures = self.figures("wakeup", wakeup_files(([98, 98], [250, 251]), ideals=(102.25, 250)))
        self.assertFigures(figures, {"settled_error_lsb_1": -4.25, "settled_error_lsb_2": 1,
                                     "settled_abs_error_lsb": 4.25})

    def test_too_few_conversions(self):
        self.fails("wakeup", wakeup_files(([100, 102], [250])), "at least 2 needed")

    def test_ready_never_rises(self):
        self.fails("wakeup", wakeup_files(([100, 102], [250, 250]), ready_us=(2.56, None)),
                   "ready never rises after pd falls at 3.9001e-06 s")

    def test_code_from_an_interrupted_conversion(self):
        for stray in (3.75e-6, 4.1e-6):
            with self.subTest(stray=stray):
                self.fails("wakeup", wakeup_files(([100, 102], [250, 250]), stray=stray),
                           "in power-down or before ready")

    def test_level_count(self):
        files = wakeup_files(([100, 102], [250, 250]), ideals=(102.25,))
        self.fails("wakeup", files, "pd falls 2 times for 1 levels")
        files = wakeup_files(([100, 102], [250, 250]))
        files["run.log"] = files["run.log"].replace("level_1", "level_x")
        self.fails("wakeup", files, "not numbered")


# OFFSET

OFFSET_LOG = """\
cross_low = 5.0e-01
level_low = 2.0000000000e-02
   CROSS_LOW            =  2.150000e-02 targ= 1.000000e-06 trig= 0.000000e+00
t_low = 1.1e-05
window_start_low = 1.375e-06
window_stop_low = 2.1375e-05
level_mid = 7.0e-01
cross_mid = 6.988e-01
t_mid = 1.3e-05
window_start_mid = 3.86e-06
window_stop_mid = 2.386e-05
level_high = 1.38
cross_high = 1.3804
t_high = 1.6e-05
window_start_high = 6.35e-06
window_stop_high = 2.635e-05
raw_level = 7.0e-01
raw_cross = 7.123e-01
t_raw = 9.5e-06
window_start_raw = 3.58e-06
window_stop_raw = 1.358e-05
"""


class OffsetTest(FigureCase):
    def test_known_offsets(self):
        figures = self.figures("offset", {"run.log": OFFSET_LOG})
        self.assertFigures(figures, {
            "residual_low_mv": 1.5, "residual_mid_mv": -1.2,
            "residual_high_mv": 0.4, "raw_offset_mv": 12.3})

    def test_crossing_outside_window(self):
        # the preset edge, before the window, and a fall after it
        for name, time in (("low", "1.9e-07"), ("mid", "2.4e-05"), ("raw", "3.5e-06")):
            with self.subTest(name=name):
                log = OFFSET_LOG + f"t_{name} = {time}\n"
                self.fails("offset", {"run.log": log}, "outside the slow window")
                self.fails("offset", {"run.log": log}, f"the {name} run found no crossing")

    def test_crossing_on_window_edges(self):
        log = OFFSET_LOG + "t_high = 6.35e-06\nt_low = 2.1375e-05\n"
        self.assertFigures(self.figures("offset", {"run.log": log}), {"residual_high_mv": 0.4})

    def test_missing_failed_garbled(self):
        self.fails("offset", {}, "run.log")
        self.fails("offset", {"run.log": OFFSET_LOG.replace("window_stop_mid", "window_x")},
                   "window_stop_mid")
        self.fails("offset", {"run.log": OFFSET_LOG + "t_high = failed\n"}, "t_high failed")
        self.fails("offset", {"run.log": OFFSET_LOG.replace("raw_cross", "raw_x")}, "raw_cross")
        self.fails("offset", {"run.log": OFFSET_LOG + "cross_mid = failed\n"}, "cross_mid failed")
        self.fails("offset", {"run.log": OFFSET_LOG + "level_high = 1.3.8\n"}, "'1.3.8'")
        self.fails("offset", {"run.log": OFFSET_LOG + "level_high = nan\n"}, "not a finite number")


# AZLOOP

GAIN = 1000.0
POLE_1 = 2 * math.pi * 1e3
POLE_2 = 2 * math.pi * 1e6
STEP_START = 2e-6
STEP_SIZE = 2e-3
HOLD_BASE = 0.7
DISTANCES = {"g_col": 1.2, "g_ramp": -0.4, "o1": 3.0, "o2": -2.5}


def two_pole(omega):
    return GAIN / ((1 + 1j * omega / POLE_1) * (1 + 1j * omega / POLE_2))


def two_pole_closed_loop():
    # T/(1+T) of the two-pole loop is a second-order section
    natural = math.sqrt(POLE_1 * POLE_2 * (1 + GAIN))
    return (POLE_1 + POLE_2) / (2 * natural), natural


def impedance_ratio(omega):
    source = 2e3
    load = 10e3 / (1 + 1j * omega * 10e3 * 1e-12)
    return source / load


def loop_text(points):
    lines = [" frequency tv_re tv_im ti_re ti_im"]
    for frequency, ratio, impedances in points:
        voltage = ratio * (1 + impedances) + impedances
        current = ratio * (1 + 1 / impedances) + 1 / impedances
        row = (frequency, voltage.real, voltage.imag, current.real, current.imag)
        lines.append(" " + " ".join(f"{value:.12e}" for value in row))
    return "\n".join(lines) + "\n"


def background(time):
    # the auto-zero still settling, which the reference run carries as well
    return HOLD_BASE + 5e-3 * math.exp(-time / 1e-6)


def step_files(damping, natural, gain=1.0, drift=0.0, stop=None):
    # y'' + 2 zeta wn y' + wn^2 y = wn^2, by RK4 with 20 substeps a row
    row_step = 0.02 / natural
    stop = stop or STEP_START + 40 / (damping * natural)
    substep = row_step / 20

    def slope(position, speed):
        return speed, natural ** 2 * (1 - position) - 2 * damping * natural * speed

    step, reference = [" time v(hold)"], [" time v(hold)"]
    time, position, speed = 0.0, 0.0, 0.0
    while time <= stop:
        hold = background(time)
        reference.append(f" {time:.12e} {hold:.12e}")
        if time >= STEP_START:
            hold += gain * STEP_SIZE * position + drift * (time - STEP_START)
        step.append(f" {time:.12e} {hold:.12e}")
        if time >= STEP_START:
            for _ in range(20):
                k1 = slope(position, speed)
                k2 = slope(position + k1[0] * substep / 2, speed + k1[1] * substep / 2)
                k3 = slope(position + k2[0] * substep / 2, speed + k2[1] * substep / 2)
                k4 = slope(position + k3[0] * substep, speed + k3[1] * substep)
                position += substep * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0]) / 6
                speed += substep * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1]) / 6
        time += row_step
    return {"step.txt": "\n".join(step) + "\n", "step_reference.txt": "\n".join(reference) + "\n"}


def azloop_log(distances=DISTANCES):
    values = {"step_start": STEP_START, "step_size": STEP_SIZE}
    for node, millivolts in distances.items():
        values[f"settled_{node}"] = 0.8
        values[f"op_{node}"] = 0.8 + millivolts / 1000
    return log_text(values)


def analytic_margin():
    # |T| = 1 is a quadratic in omega squared
    a, b, c = 1 / (POLE_1 * POLE_2) ** 2, 1 / POLE_1 ** 2 + 1 / POLE_2 ** 2, 1 - GAIN ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / POLE_1) + math.atan(crossing / POLE_2))
    return crossing / (2 * math.pi), margin


def standard_margin(damping):
    # margin and unity gain, over wn, of wn^2/(s (s + 2 zeta wn))
    crossing = math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)
    return math.degrees(math.atan(2 * damping / crossing)), crossing


class AzloopTest(FigureCase):
    def setUp(self):
        frequencies = [10 ** (1 + index / 40) for index in range(281)]
        self.points = [(frequency, two_pole(2 * math.pi * frequency),
                        impedance_ratio(2 * math.pi * frequency)) for frequency in frequencies]
        self.step = step_files(*two_pole_closed_loop())

    def azloop_files(self, points=None, step=None, log=None):
        return {"loop.txt": loop_text(points or self.points), **(step or self.step),
                "run.log": log or azloop_log()}

    def test_two_pole_loop(self):
        # Tv alone would give about 60 degrees here and Ti alone about 100
        unity_hz, margin = analytic_margin()
        table = loop_text(self.points)
        swapped = table.replace("tv_", "tx_").replace("ti_", "tv_").replace("tx_", "ti_")
        for text in (table, swapped):
            files = {**self.azloop_files(), "loop.txt": text}
            figures = self.figures("azloop", files)
            self.assertAlmostEqual(figures["phase_margin_deg"], margin, delta=0.2)
            self.assertAlmostEqual(figures["unity_gain_hz"] / unity_hz, 1, delta=0.01)
            self.assertAlmostEqual(figures["dc_gain_db"], 20 * math.log10(abs(two_pole(2 * math.pi * 10))),
                                   places=3)
            self.assertAlmostEqual(figures["step_damping"], two_pole_closed_loop()[0], delta=0.005)
            self.assertAlmostEqual(figures["phase_margin_tran_deg"], margin, delta=0.3)
            self.assertAlmostEqual(figures["unity_gain_tran_hz"] / unity_hz, 1, delta=0.01)
            self.assertLess(figures["margin_difference_deg"], 0.3)
            self.assertFigures(figures, {
                "op_distance_g_col_mv": 1.2, "op_distance_g_ramp_mv": -0.4,
                "op_distance_o1_mv": 3.0, "op_distance_o2_mv": -2.5,
                "op_distance_gates_mv": 1.2, "op_distance_outputs_mv": 3.0})

    def test_step_margin_both_sides_of_ac(self):
        _, margin = analytic_margin()
        natural = 2 * math.pi * 2e6
        for damping in (0.3, 0.6, 1.2):
            with self.subTest(damping=damping):
                step_margin, crossing = standard_margin(damping)
                figures = self.figures("azloop", self.azloop_files(step=step_files(damping, natural)))
                self.assertAlmostEqual(figures["step_damping"], damping, delta=0.005)
                self.assertAlmostEqual(figures["phase_margin_tran_deg"], step_margin, delta=0.2)
                self.assertAlmostEqual(figures["unity_gain_tran_hz"], natural * crossing / (2 * math.pi),
                                       delta=0.005 * natural)
                self.assertAlmostEqual(figures["margin_difference_deg"],
                                       abs(figures["phase_margin_tran_deg"] - figures["phase_margin_deg"]),
                                       places=3)
                self.assertGreater(figures["margin_difference_deg"], 5)

    def test_largest_distance_both_orders(self):
        for distances, gates, outputs in (
                ({"g_col": -1.5, "g_ramp": 0.3, "o1": 2.0, "o2": -4.0}, 1.5, 4.0),
                ({"g_col": 0.3, "g_ramp": -1.5, "o1": -4.0, "o2": 2.0}, 1.5, 4.0)):
            with self.subTest(distances=distances):
                figures = self.figures("azloop", self.azloop_files(log=azloop_log(distances)))
                self.assertFigures(figures, {"op_distance_gates_mv": gates, "op_distance_outputs_mv": outputs})

    def test_first_crossing_both_orders(self):
        for phases, margin in (((-120, -150), 60), ((-150, -120), 30)):
            with self.subTest(phases=phases):
                points = [(frequency, cmath.rect(magnitude, math.radians(phase)), 0.5)
                          for frequency, magnitude, phase in (
                              (1e1, 4, -10), (1e2, 2, phases[0]), (1e3, 0.5, phases[0]),
                              (1e4, 2, phases[1]), (1e5, 0.5, phases[1]))]
                figures = self.figures("azloop", self.azloop_files(points=points))
                self.assertFigures(figures, {"phase_margin_deg": margin, "dc_gain_db": 12.0412})
                self.assertAlmostEqual(figures["unity_gain_hz"], 10 ** 2.5, delta=0.5)

    def test_positive_feedback_fails(self):
        inverted = [(frequency, -ratio, impedances) for frequency, ratio, impedances in self.points]
        self.fails("azloop", self.azloop_files(points=inverted), "not negative feedback")

    def test_margin_outside_range_fails(self):
        points = [(frequency, cmath.rect(magnitude, math.radians(phase)), 0.5)
                  for frequency, magnitude, phase in ((1e1, 4, -10), (1e2, 2, -120), (1e3, 0.5, -260))]
        self.fails("azloop", self.azloop_files(points=points), "outside (0, 180]")

    def test_bad_loops(self):
        below = [(frequency, ratio / 2000, impedances) for frequency, ratio, impedances in self.points]
        self.fails("azloop", self.azloop_files(points=below), "starts at or below 1")
        above = [(frequency, ratio * 1e6, impedances) for frequency, ratio, impedances in self.points]
        self.fails("azloop", self.azloop_files(points=above), "never falls through 1")
        files = self.azloop_files()
        self.fails("azloop", {name: files[name] for name in ("run.log", "step.txt")}, "loop.txt")
        self.fails("azloop", {**files, "run.log": files["run.log"].replace("op_o2", "op_x")}, "op_o2")
        self.fails("azloop", {**files, "loop.txt": files["loop.txt"].replace("ti_im", "ti_q")},
                   "no column ti_im")

    def test_bad_steps(self):
        damping, natural = two_pole_closed_loop()
        files = self.azloop_files()
        for name in ("step.txt", "step_reference.txt"):
            self.fails("azloop", {key: text for key, text in files.items() if key != name}, name)
        self.fails("azloop", {**files, "run.log": files["run.log"].replace("step_start", "step_x")},
                   "step_start")
        self.fails("azloop", {**files, "run.log": files["run.log"] + "step_size = 0\n"}, "step_size is zero")
        self.fails("azloop", {**files, "run.log": files["run.log"] + "step_start = 1e-3\n"},
                   "does not span the step")
        short = "\n".join(files["step_reference.txt"].splitlines()[:-10]) + "\n"
        self.fails("azloop", {**files, "step_reference.txt": short}, "does not span")
        self.fails("azloop", {**files, **step_files(damping, natural, gain=0.01)},
                   "hold moved 0.02 mV for a 2 mV step")
        self.fails("azloop", {**files, **step_files(damping, natural, gain=-1)}, "hold moved -2 mV")
        ringing = step_files(0.02, natural, stop=STEP_START + 30 / natural)
        self.fails("azloop", {**files, **ringing}, "has not settled")
        drifting = step_files(damping, natural, drift=40.0)
        self.fails("azloop", {**files, **drifting}, "has not settled")
        lines = files["step.txt"].splitlines()
        jump = [lines[0]]
        times = [float(line.split()[0]) for line in lines[1:]]
        begin = STEP_START + 2 * (times[1] - times[0])
        for time in times:
            rise = 0.6 + 0.4 * (1 - math.exp(-(time - begin) * natural)) if time > begin else 0
            jump.append(f" {time:.12e} {background(time) + STEP_SIZE * rise:.12e}")
        self.fails("azloop", {**files, "step.txt": "\n".join(jump) + "\n"}, "fits no two-pole closed loop")


# DELAY AND POWER-DOWN

def delay_log(delays, from_source=(31e-9, 24e-9, 29e-9, 27e-9, 23e-9)):
    values = {f"delay_{index}": delay for index, delay in enumerate(delays, 1)}
    values.update({f"from_source_{index}": delay for index, delay in enumerate(from_source, 1)})
    return log_text(values)


class DelayTest(FigureCase):
    def test_spread_both_orders(self):
        for delays in ([22e-9, 18e-9, 25e-9, 20e-9, 19e-9], [25e-9, 20e-9, 19e-9, 22e-9, 18e-9]):
            with self.subTest(delays=delays):
                figures = self.figures("delay", {"run.log": delay_log(delays)})
                self.assertFigures(figures, {"spread_ns": 7, "delay_min_ns": 18, "delay_max_ns": 25})

    def test_mid_scale_from_the_sources(self):
        # The middle level is neither the largest, the smallest, the mean nor the median, and the
        # plate delays differ from the source ones, so a wrong level or series shows.
        plates = [22e-9, 18e-9, 25e-9, 20e-9, 19e-9]
        cases = [
            ((31e-9, 24e-9, 29e-9, 27e-9, 23e-9), {"mid_delay_ns": 29, "source_below_mid_ns": 6,
                                                    "source_above_mid_ns": 2}),
            ((23e-9, 27e-9, 26e-9, 24e-9, 36e-9), {"mid_delay_ns": 26, "source_below_mid_ns": 3,
                                                    "source_above_mid_ns": 10}),
        ]
        for from_source, expected in cases:
            with self.subTest(from_source=from_source):
                figures = self.figures("delay", {"run.log": delay_log(plates, from_source)})
                self.assertFigures(figures, expected)

    def test_bad_delays(self):
        self.fails("delay", {"run.log": delay_log([22e-9, -18e-9, 25e-9, 20e-9, 19e-9])}, "not positive")
        self.fails("delay", {"run.log": delay_log([22e-9, 18e-9, 25e-9, 20e-9])}, "expected 5")
        self.fails("delay", {"run.log": delay_log([22e-9] * 5) + "delay_3 = failed\n"}, "delay_3 failed")

    def test_bad_source_delays(self):
        plates = [22e-9] * 5
        self.fails("delay", {"run.log": delay_log(plates, [30e-9, 29e-9, -1e-9, 28e-9, 27e-9])}, "not positive")
        self.fails("delay", {"run.log": delay_log(plates, [30e-9, 29e-9, 28e-9, 27e-9])}, "expected 5")
        self.fails("delay", {"run.log": delay_log(plates) + "from_source_3 = failed\n"}, "from_source_3 failed")
        self.fails("delay", {"run.log": delay_log(plates, [])}, "no from_source_N values")


def loads_log(charges, sources, settles, ramp_load=3.0e-13):
    values = {"ramp_load_f": ramp_load}
    for index, (charge, source, settle) in enumerate(zip(charges, sources, settles), 1):
        values.update({f"charge_{index}": charge, f"source_{index}": source, f"settle_{index}": settle})
    return log_text(values)


class LoadsTest(FigureCase):
    def test_known_loads_both_orders(self):
        # 400 fF over 1 V: the source delivers 0.2 pC more at the higher level, with 0.05 pC of injection.
        for settles in ([60e-9, 75e-9], [75e-9, 60e-9]):
            with self.subTest(settles=settles):
                log = loads_log([-0.15e-12 + 0.2e-12, -0.15e-12 - 0.2e-12], [0.2, 1.2], settles)
                figures = self.figures("loads", {"run.log": log})
                self.assertFigures(figures, {"column_load_ff": 400, "ramp_load_ff": 300, "vin_settle_ns": 75})

    def test_bad_loads(self):
        self.fails("loads", {"run.log": loads_log([0.05e-12, -0.35e-12], [1.2, 0.2], [6e-8, 7e-8])},
                   "not above")
        self.fails("loads", {"run.log": loads_log([-0.35e-12, 0.05e-12], [0.2, 1.2], [6e-8, 7e-8])},
                   "column load")
        self.fails("loads", {"run.log": loads_log([0.05e-12, -0.35e-12], [0.2, 1.2], [6e-8, 7e-8], -1e-13)},
                   "ramp load")
        self.fails("loads", {"run.log": loads_log([0.05e-12], [0.2], [6e-8])}, "expected 2")
        self.fails("loads", {"run.log": loads_log([0.05e-12, -0.35e-12], [0.2, 1.2], [6e-8, 7e-8])
                             .replace("settle_2 = 7.0000000000e-08", "settle_2 = failed")}, "settle_2 failed")
        self.fails("loads", {"run.log": loads_log([0.05e-12, -0.35e-12], [0.2, 1.2], [6e-8, -7e-8])},
                   "not positive")


def noise_log(**changes):
    values = {"gain_low": 5.0, "hold_f": 1e-12, "cos_ratio": 0.25, "temperature_c": 27.0,
              "output_noise_v": 2e-3, "output_noise_wide_v": 3e-3}
    values.update(changes)
    return log_text(values)


class NoiseTest(FigureCase):
    def test_known_noise(self):
        # kT/C of 1 pF at 300.15 K is 64.4 uV; two sides through Cos/C = 1/4 give 22.76 uV.
        figures = self.figures("noise", {"run.log": noise_log()})
        self.assertFigures(figures, {"input_noise_uv": 400, "input_noise_wide_uv": 600,
                                     "az_sampled_uv": 22.7597, "total_noise_uv": math.hypot(400, 22.7597)},
                           places=3)

    def test_temperature_and_capacitor_scale(self):
        hot = self.figures("noise", {"run.log": noise_log(temperature_c=85.0, hold_f=0.5e-12)})
        self.assertAlmostEqual(hot["az_sampled_uv"], 22.7597 * math.sqrt(2 * 358.15 / 300.15), places=3)

    def test_bad_noise(self):
        self.fails("noise", {"run.log": noise_log(gain_low=-5.0)}, "gain_low")
        self.fails("noise", {"run.log": noise_log(hold_f=0.0)}, "hold_f")
        self.fails("noise", {"run.log": noise_log(temperature_c=-300.0)}, "absolute zero")
        self.fails("noise", {"run.log": noise_log(output_noise_v="garbage")}, "output_noise_v")
        self.fails("noise", {"run.log": noise_log().replace("cos_ratio", "ratio")}, "cos_ratio")


POWERDOWN_NETLIST = """* run at tt
.include cells.spice
.subckt latch vdd vss in q
XM1 mp in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM2 s in mp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM3 s_n s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ loop
XM4 q s_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends latch
.subckt comparator vdd vss vpre cmp
Xpreamp vdd vss o1 preamp
Xinv1 vdd vss o1 o2 inverter
Xinv2 vdd vss o2 o3 inverter
Xreference vdd vss vtrip reference
R1 plate_col vdd 1
R2 plate_ramp vdd 1
R3 hold vtrip 1
R4 hold_ref vtrip 1
Xlatch vdd vss o3 cmp latch
.ends comparator
.subckt adc vdd vss cmp
R1 vpre vdd 1
R2 vaz vdd 1
R3 nbias vss 1
R4 pbias vdd 1
Xcomparator vdd vss vpre
+ cmp comparator
.ends adc
Xlow vdd 0 cmp adc
Xhigh high_vdd 0 high_cmp adc
Vvdd_high high_vdd 0 {vdd}
.control
Xnot_read a b c
.endc
"""

POWERDOWN_CELLS = """* leaf cells
.subckt inverter vdd vss in out
XM1 sp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
XM2 sn vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
XM3 out in sp vdd sky130_fd_pr__pfet_01v8 w=1 l=1
XM4 out in sn vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends inverter
.subckt reference vdd vss out
Xstage vdd vss out out inverter
.ends reference
.subckt preamp vdd vss o1
XR1 g_col vdd vss sky130_fd_pr__res_high_po w=0.35 l=7.5
C1 g_ramp vdd 1f
R3 o1 vdd 1
.ends preamp
"""

# Every node of a copy and its level at the end of the run, a clamp's rail where it has one
HIGH_NODES = ("vpre", "vaz", "pbias", "xcomparator.o1", "xcomparator.o3", "xcomparator.vtrip",
              "xcomparator.plate_col", "xcomparator.plate_ramp", "xcomparator.hold", "xcomparator.hold_ref",
              "xcomparator.xpreamp.g_col", "xcomparator.xpreamp.g_ramp", "xcomparator.xinv1.sp",
              "xcomparator.xinv2.sp", "xcomparator.xreference.xstage.sp", "xcomparator.xreference.xstage.sn",
              "xcomparator.xlatch.s_n")
LOW_NODES = ("nbias", "xcomparator.o2", "xcomparator.xinv1.sn", "xcomparator.xinv2.sn",
             "xcomparator.xlatch.s", "cmp")
STACK_NODES = ("xcomparator.xlatch.mp",)
PD_SUPPLY = 1.6


def copy_column(copy, key):
    if key == "cmp":
        return "cmp" if copy == "low" else "high_cmp"
    return f"x{copy}.{key}"


def powerdown_files(ends=None, starts=None, currents_ua=None, window_s=1e-6, scale_f=1e-12, drop=()):
    """ends and starts map (copy, key) to a level; every other node starts at its copy's rail and
    ends at its clamp's rail."""
    if currents_ua is None:
        currents_ua = [0.21 + 0.5 * math.exp(-index / 2) for index in range(20)]
    ends, starts = ends or {}, starts or {}
    rows = len(currents_ua) + 1
    times = [index * window_s for index in range(rows)]
    columns = {"time": times}
    for copy in ("low", "high"):
        charge, total = [0.0], 0.0
        for current in currents_ua:
            total += 1e-6 * current * window_s / scale_f
            charge.append(total)
        columns[f"charge_{copy}"] = charge
        start_rail = 0.0 if copy == "low" else PD_SUPPLY
        for key in HIGH_NODES + LOW_NODES + STACK_NODES:
            end = ends.get((copy, key), PD_SUPPLY if key in HIGH_NODES else 0.0)
            start = starts.get((copy, key), start_rail)
            values = [start + (end - start) * min(1.0, 4 * index / rows) for index in range(rows)]
            columns[copy_column(copy, key)] = values
    for name in drop:
        del columns[name]
    names = list(columns)
    lines = [" " + " ".join(names)]
    for row in range(rows):
        lines.append(" " + " ".join(f"{columns[name][row]:.9e}" for name in names))
    log = log_text({"supply": PD_SUPPLY, "window_s": window_s, "charge_scale_f": scale_f})
    return {"run.log": log, "nodes.txt": "\n".join(lines) + "\n", "run.sp": POWERDOWN_NETLIST,
            "cells.spice": POWERDOWN_CELLS}


class PowerdownTest(FigureCase):
    def test_settled_current(self):
        # 0.5 uA decaying with a 2 us time constant onto 0.21 uA enters the 10% band after 7 windows
        figures = self.figures("powerdown", powerdown_files())
        self.assertAlmostEqual(figures["analog_current_ua"], 0.21 + 0.5 * math.exp(-19 / 2), places=6)
        self.assertAlmostEqual(figures["settle_us"], 7, places=6)
        figures = self.figures("powerdown", powerdown_files(window_s=2e-6))
        self.assertAlmostEqual(figures["settle_us"], 14, places=6)
        self.assertAlmostEqual(figures["analog_current_ua"], 0.21 + 0.5 * math.exp(-19 / 2), places=6)
        figures = self.figures("powerdown", powerdown_files(scale_f=1e-11))
        self.assertAlmostEqual(figures["analog_current_ua"], 0.21 + 0.5 * math.exp(-19 / 2), places=6)

    def test_larger_current_of_either_start(self):
        for larger in ("low", "high"):
            with self.subTest(larger=larger):
                files = powerdown_files(currents_ua=[0.2] * 6)
                table = files["nodes.txt"].splitlines()
                names = table[0].split()
                column = names.index(f"charge_{larger}")
                rows = [line.split() for line in table[1:]]
                for index, row in enumerate(rows):
                    row[column] = f"{float(row[column]) * 1.5:.9e}"
                files["nodes.txt"] = "\n".join([table[0]] + [" " + " ".join(row) for row in rows]) + "\n"
                result, figures = run_figures("powerdown", files)
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertAlmostEqual(figures["analog_current_ua"], 0.3, places=6)
                self.assertAlmostEqual(figures[f"analog_current_{larger}_ua"], 0.3, places=6)
                self.assertIn(f"from the {larger} start", result.stderr)

    def test_rising_and_flat_current(self):
        rising = [0.3 - 0.2 * math.exp(-index / 2) for index in range(20)]
        figures = self.figures("powerdown", powerdown_files(currents_ua=rising))
        self.assertAlmostEqual(figures["analog_current_ua"], rising[-1], places=6)
        self.assertAlmostEqual(figures["settle_us"], 4, places=6)
        figures = self.figures("powerdown", powerdown_files(currents_ua=[0.2] * 4))
        self.assertFigures(figures, {"analog_current_ua": 0.2, "settle_us": 0})

    def test_floor_of_band(self):
        # a 1.5 nA step is outside the 1 nA floor, a 0.5 nA one inside it
        tiny = [0.0021] * 5 + [0.0006] * 15
        figures = self.figures("powerdown", powerdown_files(currents_ua=tiny))
        self.assertFigures(figures, {"analog_current_ua": 0.0006, "settle_us": 5}, places=7)
        tiny = [0.0011] * 5 + [0.0006] * 15
        figures = self.figures("powerdown", powerdown_files(currents_ua=tiny))
        self.assertFigures(figures, {"settle_us": 0}, places=7)

    def test_moving_current_fails(self):
        falling = [0.1 + 0.5 * math.exp(-index / 8) for index in range(20)]
        self.fails("powerdown", powerdown_files(currents_ua=falling), "still moving")
        step = [0.2] * 10 + [0.4] * 9
        self.fails("powerdown", powerdown_files(currents_ua=step), "still moving")

    def test_nodes_apart(self):
        figures = self.figures("powerdown", powerdown_files())
        self.assertFigures(figures, {"nodes_apart": 0, "nodes_compared": 23})
        # 11 mV apart counts and 9 mV does not, whichever start ends higher
        for low, high in ((0.70, 0.711), (0.711, 0.70)):
            with self.subTest(low=low, high=high):
                ends = {("low", "xcomparator.xreference.xstage.sn"): low,
                        ("high", "xcomparator.xreference.xstage.sn"): high,
                        ("low", "xcomparator.xpreamp.g_ramp"): PD_SUPPLY - 0.009}
                result, figures = run_figures("powerdown", powerdown_files(ends))
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertEqual(figures["nodes_apart"], 1)
                self.assertIn("nodes apart: xcomparator.xreference.xstage.sn", result.stderr)
        ends = {("high", "xcomparator.o2"): 0.3, ("low", "vaz"): 0.5}
        result, figures = run_figures("powerdown", powerdown_files(ends))
        self.assertEqual(figures["nodes_apart"], 2)
        self.assertIn("vaz", result.stderr)
        self.assertIn("xcomparator.o2", result.stderr)

    def test_latch_state_at_either_rail(self):
        # The slave may keep opposite decisions from the two starts, but never a level between the rails
        ends = {("high", "xcomparator.xlatch.s"): PD_SUPPLY, ("high", "xcomparator.xlatch.s_n"): 0.0,
                ("high", "cmp"): PD_SUPPLY}
        figures = self.figures("powerdown", powerdown_files(ends))
        self.assertEqual(figures["nodes_apart"], 0)
        for copy in ("low", "high"):
            with self.subTest(copy=copy):
                result, figures = run_figures("powerdown", powerdown_files({(copy, "cmp"): 0.8}))
                self.assertEqual(figures["nodes_apart"], 1)
                self.assertIn("cmp", result.stderr)

    def test_stack_nodes_left_out(self):
        ends = {("low", "xcomparator.xlatch.mp"): 0.3, ("high", "xcomparator.xlatch.mp"): 1.2}
        result, figures = run_figures("powerdown", powerdown_files(ends))
        self.assertEqual(figures["nodes_apart"], 0)
        self.assertIn("series stacks in the latch and kit cells: xcomparator.xlatch.mp", result.stderr)

    def test_worst_clamp_both_orders(self):
        cases = (
            ({("low", "xcomparator.o2"): 0.0021, ("high", "xcomparator.o3"): PD_SUPPLY - 0.0005}, 2.1,
             "xcomparator.o2 of xlow"),
            ({("low", "xcomparator.o2"): 0.0003, ("high", "xcomparator.o3"): PD_SUPPLY - 0.0031}, 3.1,
             "xcomparator.o3 of xhigh"),
        )
        for ends, worst_mv, worst in cases:
            with self.subTest(worst=worst):
                result, figures = run_figures("powerdown", powerdown_files(ends))
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertAlmostEqual(figures["clamp_error_mv"], worst_mv, places=4)
                self.assertIn(f"worst clamp: {worst}", result.stderr)

    def test_bad_start_fails(self):
        self.fails("powerdown", powerdown_files(starts={("high", "vaz"): 1.5}), "xhigh.vaz starts at 1.5 V")
        self.fails("powerdown", powerdown_files(starts={("low", "cmp"): 0.02}), "cmp starts at 0.02 V")

    def test_bad_powerdown(self):
        self.fails("powerdown", powerdown_files(drop=("xhigh.xcomparator.xinv2.sn",)),
                   "no column xhigh.xcomparator.xinv2.sn")
        self.fails("powerdown", powerdown_files(drop=("charge_low",)), "no column charge_low")
        self.fails("powerdown", powerdown_files(currents_ua=[0.2]), "at least 2")
        for name in ("nodes.txt", "cells.spice", "run.sp"):
            with self.subTest(missing=name):
                files = powerdown_files()
                del files[name]
                self.fails("powerdown", files, name)
        edits = (
            ("nodes.txt", "e+00", "e+0x0", "nodes.txt"),
            ("run.sp", "Xhigh high_vdd", "Xother high_vdd", "no instance xhigh"),
            ("run.sp", "Xlatch vdd vss o3 cmp latch", "Xlatch vdd vss o3 cmp cell", "cell, which the netlist"),
            ("cells.spice", "R3 o1 vdd 1", "Q3 o1 vdd 1", "cannot read element q3"),
            ("cells.spice", ".subckt reference vdd vss out", ".subckt reference vdd out", "ports of reference"),
            ("run.log", "window_s = 1.0000000000e-06", "window_s = failed", "window_s failed"),
            ("run.log", "window_s = 1.0000000000e-06", "window_s = 0", "window_s 0 is not positive"),
            ("run.log", "charge_scale_f = 1.0000000000e-12", "charge_scale_f = -1e-12",
             "charge_scale_f -1e-12 is not positive"),
            ("run.log", "window_s", "window", "no value for window_s"),
            ("run.log", "1.0000000000e-06", "2.0000000000e-06", "not at 1 windows"),
        )
        for name, old, new, fragment in edits:
            with self.subTest(edit=new):
                files = powerdown_files()
                self.assertIn(old, files[name])
                files[name] = files[name].replace(old, new, 1)
                self.fails("powerdown", files, fragment)


class CommandLineTest(unittest.TestCase):
    def test_unknown_bench_and_no_folder(self):
        environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
        for arguments in (["unknown", "."], ["power"]):
            result = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True,
                                    text=True, env=environment, timeout=20)
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
