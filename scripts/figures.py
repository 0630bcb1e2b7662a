#!/usr/bin/env python3
import cmath
import math
import os
import re
import sys
from bisect import bisect_right
from pathlib import Path

RAIL_MARGIN_V = 0.020  # ramp starts this far above vss and stops this far below vdd
CODE_BITS = 8
CODE_COUNT = 256
SAMPLE_DELAY_S = 2e-9  # after the valid crossing, code bits come from the same register
LEVEL_COUNT = 5
DELAY_COUNT = 5
MID_DELAY_LEVEL = 3  # the centre of code 128
GATE_NODES = ("g_col", "g_ramp")
OUTPUT_NODES = ("o1", "o2")
LOOP_NODES = GATE_NODES + OUTPUT_NODES

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
NOT_FINITE = re.compile(r"[+-]?(?:nan|inf)", re.IGNORECASE)
VOLTAGE_NAME = re.compile(r"v\((.*)\)")


class FigureError(Exception):
    pass


# INPUT FILES

def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def parse_number(token, where):
    if NOT_FINITE.match(token):
        raise FigureError(f"{where} is not a finite number ({token})")
    if not NUMBER.fullmatch(token):
        raise FigureError(f"{where}: cannot read {token!r} as a number")
    value = float(token)
    if not math.isfinite(value):
        raise FigureError(f"{where} is not a finite number ({token})")
    return value


class RunLog:
    def __init__(self, folder, file_name="run.log"):
        self.path = folder / file_name
        self.tokens = {}
        for line in read_text(self.path).splitlines():
            name, equals, rest = line.partition("=")
            name = name.strip().lower()
            if not equals or not name or any(character.isspace() for character in name):
                continue
            fields = rest.split()
            self.tokens[name] = fields[0] if fields else ""

    def value(self, name):
        token = self.tokens.get(name.lower())
        if token is None:
            raise FigureError(f"{self.path}: no value for {name}")
        if token.lower().startswith("failed"):
            raise FigureError(f"{self.path}: measure {name} failed")
        return parse_number(token, f"{self.path}: {name}")

    def series(self, prefix):
        pattern = re.compile(re.escape(prefix.lower()) + r"(\d+)")
        indices = sorted(int(match.group(1)) for match in map(pattern.fullmatch, self.tokens) if match)
        if not indices:
            raise FigureError(f"{self.path}: no {prefix}N values")
        if indices != list(range(1, len(indices) + 1)):
            raise FigureError(f"{self.path}: {prefix}N values are not numbered 1 to {len(indices)}")
        return [self.value(f"{prefix}{index}") for index in indices]

    def names_starting(self, prefix):
        return [name for name in self.tokens if name.startswith(prefix)]


def bare_name(name):
    name = name.lower()
    match = VOLTAGE_NAME.fullmatch(name)
    return match.group(1) if match else name


class Table:
    def __init__(self, path):
        self.path = path
        lines = [(number, line.split())
                 for number, line in enumerate(read_text(path).splitlines(), 1) if line.strip()]
        if not lines:
            raise FigureError(f"{path} is empty")
        self.names = lines[0][1]
        if NUMBER.fullmatch(self.names[0]):
            raise FigureError(f"{path} has no header line of vector names")

        rows = []
        for number, fields in lines[1:]:
            if len(fields) != len(self.names):
                raise FigureError(
                    f"{path}: line {number} has {len(fields)} values for {len(self.names)} columns")
            rows.append([parse_number(field, f"{path}: line {number}") for field in fields])
        if not rows:
            raise FigureError(f"{path} has no rows")
        self.columns = [list(column) for column in zip(*rows)]

    def column(self, name):
        wanted = bare_name(name)
        matches = [index for index, header in enumerate(self.names) if bare_name(header) == wanted]
        if not matches:
            raise FigureError(f"{self.path}: no column {name}")
        if len(matches) > 1:
            raise FigureError(f"{self.path}: more than one column matches {name}")
        return self.columns[matches[0]]

    def scale(self, name):
        values = self.column(name)
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise FigureError(f"{self.path}: {name} does not rise strictly")
        return values


# WAVEFORMS

def crossings(times, values, threshold, rising):
    found = []
    for index in range(1, len(values)):
        before = values[index - 1] > threshold
        after = values[index] > threshold
        if before != after and after == rising:
            start, stop = values[index - 1], values[index]
            span = times[index] - times[index - 1]
            found.append(times[index - 1] + (threshold - start) * span / (stop - start))
    return found


def interpolate(times, values, time, where):
    if not times[0] <= time <= times[-1]:
        raise FigureError(f"{where}: {time:.6g} s lies outside the table")
    index = bisect_right(times, time)
    if index == len(times):
        return values[-1]
    fraction = (time - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


class Digital:
    def __init__(self, folder, threshold):
        self.table = Table(folder / "digital.txt")
        self.times = self.table.scale("time")
        self.threshold = threshold

    def edges(self, name, rising):
        return crossings(self.times, self.table.column(name), self.threshold, rising)

    def code_after(self, edge_time):
        sample_time = edge_time + SAMPLE_DELAY_S
        code = 0
        for bit in range(CODE_BITS):
            name = f"code{bit}"
            level = interpolate(self.times, self.table.column(name), sample_time,
                                f"{self.table.path}: {name}")
            if level > self.threshold:
                code |= 1 << bit
        return code


# CONVERSIONS

class Supplies:
    def __init__(self, log):
        self.supply = log.value("supply")
        self.lsb = (self.supply - 2 * RAIL_MARGIN_V) / CODE_COUNT
        if self.lsb <= 0:
            raise FigureError(f"{log.path}: supply {self.supply} V leaves no ramp span")
        logic_supply = log.value("logic_supply")
        if logic_supply <= 0:
            raise FigureError(f"{log.path}: logic_supply {logic_supply} V is not positive")
        self.threshold = logic_supply / 2

    def ideal_code(self, level):
        code = (level - RAIL_MARGIN_V) / self.lsb - 0.5
        return min(max(code, 0.0), CODE_COUNT - 1.0)


def rising_valid(digital):
    edges = digital.edges("valid", rising=True)
    if not edges:
        raise FigureError(f"{digital.table.path}: valid never rises")
    return edges


def conversion_errors(folder, expected_count=None):
    log = RunLog(folder)
    supplies = Supplies(log)
    levels = log.series("level_")
    if expected_count is not None and len(levels) != expected_count:
        raise FigureError(f"{log.path}: {len(levels)} levels, expected {expected_count}")

    digital = Digital(folder, supplies.threshold)
    edges = rising_valid(digital)
    if len(edges) != len(levels):
        raise FigureError(
            f"{len(levels)} levels in {log.path} but {len(edges)} rising edges of valid")

    codes = [digital.code_after(edge) for edge in edges]
    errors = [code - supplies.ideal_code(level) for code, level in zip(codes, levels)]
    return codes, errors


# BENCHES

def convert_figures(folder):
    codes, errors = conversion_errors(folder)
    figures = []
    for index, (code, error) in enumerate(zip(codes, errors), 1):
        figures += [(f"code_{index}", code), (f"ideal_code_{index}", code - error),
                    (f"error_lsb_{index}", error)]
    figures.append(("max_abs_error_lsb", max(abs(error) for error in errors)))
    figures.append(("valid_edges", len(codes)))
    return figures


def levels_figures(folder):
    codes, errors = conversion_errors(folder, LEVEL_COUNT)
    offset = sum(errors) / len(errors)
    figures = []
    for index, (code, error) in enumerate(zip(codes, errors), 1):
        figures += [(f"code_{index}", code), (f"error_lsb_{index}", error)]
    figures.append(("common_offset_lsb", offset))
    figures.append(("max_error_lsb", max(abs(error - offset) for error in errors)))
    return figures


def wakeup_figures(folder):
    log = RunLog(folder)
    supplies = Supplies(log)
    levels = log.series("level_")
    digital = Digital(folder, supplies.threshold)
    path = digital.table.path

    wakes = digital.edges("pd", rising=False)
    sleeps = digital.edges("pd", rising=True)
    if len(wakes) != len(levels):
        raise FigureError(f"{path}: pd falls {len(wakes)} times for {len(levels)} levels in {log.path}")
    ready_rises = digital.edges("ready", rising=True)
    valid_rises = rising_valid(digital)

    figures, readies, shifts, errors, awake = [], [], [], [], []
    for index, (wake, level) in enumerate(zip(wakes, levels), 1):
        sleep = next((time for time in sleeps if time > wake), math.inf)
        ready = next((time for time in ready_rises if wake < time < sleep), None)
        if ready is None:
            raise FigureError(f"{path}: ready never rises after pd falls at {wake:.6g} s")
        awake.append((ready, sleep))

        conversions = [time for time in valid_rises if ready < time < sleep]
        if len(conversions) < 2:
            raise FigureError(f"{path}: {len(conversions)} rising edges of valid after ready rises at "
                              f"{ready:.6g} s, at least 2 needed")
        first_code = digital.code_after(conversions[0])
        last_code = digital.code_after(conversions[-1])
        readies.append((ready - wake) * 1e6)
        shifts.append(abs(first_code - last_code))
        errors.append(last_code - supplies.ideal_code(level))
        figures += [
            (f"ready_us_{index}", readies[-1]),
            (f"first_code_{index}", first_code),
            (f"last_code_{index}", last_code),
            (f"settled_error_lsb_{index}", errors[-1]),
        ]

    # A conversion cut by power-down must give no code.
    stray = [time for time in valid_rises if not any(ready < time < sleep for ready, sleep in awake)]
    if stray:
        raise FigureError(f"{path}: valid rises at {stray[0]:.6g} s, in power-down or before ready")

    return figures + [
        ("ready_us", max(readies)),
        ("code_shift_lsb", max(shifts)),
        ("settled_abs_error_lsb", max(abs(error) for error in errors)),
    ]


def window_crossing(log, name):
    time = log.value(f"t_{name}")
    start, stop = log.value(f"window_start_{name}"), log.value(f"window_stop_{name}")
    if not start <= time <= stop:
        raise FigureError(f"{log.path}: o3 last falls at {time:.6g} s, outside the slow window "
                          f"{start:.6g} to {stop:.6g} s, so the {name} run found no crossing")


def offset_figures(folder):
    log = RunLog(folder)
    figures = []
    for position in ("low", "mid", "high"):
        window_crossing(log, position)
        shift = log.value(f"cross_{position}") - log.value(f"level_{position}")
        figures.append((f"residual_{position}_mv", 1000 * shift))
    window_crossing(log, "raw")
    figures.append(("raw_offset_mv", 1000 * (log.value("raw_cross") - log.value("raw_level"))))
    return figures


def wrap_phase(angle):
    return (angle + math.pi) % (2 * math.pi) - math.pi


# AUTO-ZERO LOOP, AC

def return_ratios(table):
    frequencies = table.scale("frequency")
    if frequencies[0] <= 0:
        raise FigureError(f"{table.path}: frequency {frequencies[0]} Hz is not positive")
    voltage_ratios = [complex(real, imaginary)
                      for real, imaginary in zip(table.column("tv_re"), table.column("tv_im"))]
    current_ratios = [complex(real, imaginary)
                      for real, imaginary in zip(table.column("ti_re"), table.column("ti_im"))]

    # Middlebrook combination
    ratios = []
    for frequency, voltage, current in zip(frequencies, voltage_ratios, current_ratios):
        denominator = voltage + current + 2
        numerator = voltage * current - 1
        if denominator == 0 or numerator == 0:
            raise FigureError(f"{table.path}: return ratio undefined or zero at {frequency:.6g} Hz")
        ratios.append(numerator / denominator)
    return frequencies, ratios


def loop_margin(folder):
    table = Table(folder / "loop.txt")
    frequencies, ratios = return_ratios(table)
    gains_db = [20 * math.log10(abs(ratio)) for ratio in ratios]

    # A return ratio near 180 degrees at low frequency is positive feedback, and its margin would read
    # above 180 degrees.
    start_phase = math.degrees(cmath.phase(ratios[0]))
    if abs(start_phase) >= 90:
        raise FigureError(f"{table.path}: return ratio at {frequencies[0]:.6g} Hz has phase "
                          f"{start_phase:.4g} degrees, so the loop is not negative feedback")

    phases = [cmath.phase(ratios[0])]
    for previous, ratio in zip(ratios, ratios[1:]):
        phases.append(phases[-1] + wrap_phase(cmath.phase(ratio) - cmath.phase(previous)))

    # Unity-gain crossing
    if gains_db[0] <= 0:
        raise FigureError(f"{table.path}: |T| starts at or below 1 ({gains_db[0]:.3g} dB)")
    below = next((index for index, gain in enumerate(gains_db) if gain <= 0), None)
    if below is None:
        raise FigureError(f"{table.path}: |T| never falls through 1")
    above = below - 1
    fraction = gains_db[above] / (gains_db[above] - gains_db[below])
    log_start, log_stop = math.log10(frequencies[above]), math.log10(frequencies[below])
    unity_hz = 10 ** (log_start + fraction * (log_stop - log_start))
    margin = 180 + math.degrees(phases[above] + fraction * (phases[below] - phases[above]))
    if not 0 < margin <= 180:
        raise FigureError(f"{table.path}: phase margin {margin:.4g} degrees lies outside (0, 180]")
    return margin, unity_hz, gains_db[0]


# AUTO-ZERO LOOP, STEP

STEP_LEVELS = (0.1, 0.5, 0.9)
STEP_BASE_S = 100e-9  # averaged before the step
STEP_FINAL_SHARE = 0.05  # last part of the window averaged for the final value
STEP_SETTLED_SHARE = 0.2  # last part of the window that must lie near the final value
STEP_SETTLED_TOLERANCE = 0.02
STEP_GAIN_RANGE = (0.5, 1.5)
DAMPING_RANGE = (0.1, 10.0)


def second_order_step(damping, x):
    if damping < 1:
        damped = math.sqrt(1 - damping ** 2)
        return 1 - math.exp(-damping * x) * (math.cos(damped * x) + damping / damped * math.sin(damped * x))
    if damping == 1:
        return 1 - (1 + x) * math.exp(-x)
    root = math.sqrt(damping ** 2 - 1)
    slow, fast = damping - root, damping + root
    return 1 - (fast * math.exp(-slow * x) - slow * math.exp(-fast * x)) / (fast - slow)


def second_order_crossing(damping, level):
    # in units of 1/omega_n
    step = 0.01 * max(1.0, 2 * damping)
    low = 0.0
    while second_order_step(damping, low + step) < level:
        low += step
    high = low + step
    for _ in range(50):
        middle = (low + high) / 2
        if second_order_step(damping, middle) < level:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def second_order_times(damping):
    return [second_order_crossing(damping, level) for level in STEP_LEVELS]


def shape_ratio(times):
    first, middle, last = times
    return (middle - first) / (last - middle)


def fit_damping(ratio, where):
    # The shape ratio falls as the damping rises, toward 0.365 for a single pole.
    low, high = (math.log(limit) for limit in DAMPING_RANGE)
    lowest, highest = (shape_ratio(second_order_times(limit)) for limit in reversed(DAMPING_RANGE))
    if not lowest <= ratio <= highest:
        raise FigureError(f"{where}: 10/50/90% shape ratio {ratio:.4g} fits no two-pole closed loop "
                          f"(damping {DAMPING_RANGE[0]} to {DAMPING_RANGE[1]})")
    for _ in range(40):
        middle = (low + high) / 2
        if shape_ratio(second_order_times(math.exp(middle))) > ratio:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def margin_from_damping(damping):
    root = math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)
    return math.degrees(math.atan(2 * damping / root)), root


def average_between(times, values, start, stop, where):
    chosen = [value for time, value in zip(times, values) if start <= time <= stop]
    if not chosen:
        raise FigureError(f"{where}: no samples between {start:.6g} and {stop:.6g} s")
    return sum(chosen) / len(chosen)


def step_fit(folder, log):
    table = Table(folder / "step.txt")
    where = str(table.path)
    times = table.scale("time")
    reference = Table(folder / "step_reference.txt")
    reference_times = reference.scale("time")
    if reference_times[0] > times[0] or reference_times[-1] < times[-1]:
        raise FigureError(f"{reference.path} does not span {table.path}")
    reference_where = f"{reference.path}: hold"
    values = [value - interpolate(reference_times, reference.column("hold"), time, reference_where)
              for time, value in zip(times, table.column("hold"))]
    start = log.value("step_start")
    size = log.value("step_size")
    if size == 0:
        raise FigureError(f"{log.path}: step_size is zero")
    if not times[0] <= start - STEP_BASE_S or start >= times[-1]:
        raise FigureError(f"{where}: the table does not span the step at {start:.6g} s")

    # Base, final value and settling
    window = times[-1] - start
    base = average_between(times, values, start - STEP_BASE_S, start, where)
    final = average_between(times, values, times[-1] - STEP_FINAL_SHARE * window, times[-1], where)
    response = final - base
    gain = response / size
    if not STEP_GAIN_RANGE[0] <= gain <= STEP_GAIN_RANGE[1]:
        raise FigureError(f"{where}: hold moved {1000 * response:.4g} mV for a "
                          f"{1000 * size:.4g} mV step")
    settled_from = times[-1] - STEP_SETTLED_SHARE * window
    worst = max(abs(value - final) for time, value in zip(times, values) if time >= settled_from)
    if worst > STEP_SETTLED_TOLERANCE * abs(response):
        raise FigureError(f"{where}: the step has not settled, {100 * worst / abs(response):.3g}% "
                          f"off its final value after {settled_from:.6g} s")

    # 10, 50 and 90% times
    normalised = [(value - base) / response for value in values]
    level_times = []
    for level in STEP_LEVELS:
        found = [time for time in crossings(times, normalised, level, rising=True) if time > start]
        if not found:
            raise FigureError(f"{where}: the step never reaches {100 * level:.0f}%")
        level_times.append(found[0])
    if not level_times[0] < level_times[1] < level_times[2]:
        raise FigureError(f"{where}: the step's 10, 50 and 90% times are out of order")

    damping = fit_damping(shape_ratio(level_times), where)
    standard = second_order_times(damping)
    natural = (standard[2] - standard[0]) / (level_times[2] - level_times[0])
    margin, unity_share = margin_from_damping(damping)
    return damping, margin, natural * unity_share / (2 * math.pi)


def azloop_figures(folder):
    margin, unity_hz, dc_gain_db = loop_margin(folder)
    log = RunLog(folder)
    damping, step_margin, step_unity_hz = step_fit(folder, log)

    distances = {}
    for node in LOOP_NODES:
        distances[node] = 1000 * (log.value(f"op_{node}") - log.value(f"settled_{node}"))

    figures = [
        ("phase_margin_deg", margin),
        ("unity_gain_hz", unity_hz),
        ("dc_gain_db", dc_gain_db),
        ("step_damping", damping),
        ("phase_margin_tran_deg", step_margin),
        ("unity_gain_tran_hz", step_unity_hz),
        ("margin_difference_deg", abs(margin - step_margin)),
        ("unity_gain_ratio", step_unity_hz / unity_hz),
    ]
    figures += [(f"op_distance_{node}_mv", distance) for node, distance in distances.items()]
    figures.append(("op_distance_gates_mv", max(abs(distances[node]) for node in GATE_NODES)))
    figures.append(("op_distance_outputs_mv", max(abs(distances[node]) for node in OUTPUT_NODES)))
    return figures


def delay_figures(folder):
    log = RunLog(folder)
    delays = log.series("delay_")
    from_source = log.series("from_source_")
    for name, values in (("delay_", delays), ("from_source_", from_source)):
        if len(values) != DELAY_COUNT:
            raise FigureError(f"{log.path}: {len(values)} {name}N values, expected {DELAY_COUNT}")
        for index, value in enumerate(values, 1):
            if value <= 0:
                raise FigureError(f"{log.path}: {name}{index} = {value:.6g} s is not positive")
    middle = from_source[MID_DELAY_LEVEL - 1]
    return [
        ("spread_ns", (max(delays) - min(delays)) * 1e9),
        ("delay_min_ns", min(delays) * 1e9),
        ("delay_max_ns", max(delays) * 1e9),
        ("mid_delay_ns", middle * 1e9),
        ("source_below_mid_ns", (middle - min(from_source)) * 1e9),
        ("source_above_mid_ns", (max(from_source) - middle) * 1e9),
    ]


# A window within 10% of the last one, or within 1 nA, counts as settled. The floor keeps the
# picoamp drift of the cold corners from reading as an unsettled current.
SETTLED_BAND = 0.1
SETTLED_FLOOR_UA = 0.001


def settled_current(currents, window_s, where):
    if window_s <= 0:
        raise FigureError(f"{where}: window_s {window_s:.6g} s is not positive")
    if len(currents) < 2:
        raise FigureError(f"{where}: {len(currents)} current window, at least 2 needed")

    # The current must lie in the band for the second half of the run at least.
    settled = currents[-1]
    band = max(SETTLED_BAND * abs(settled), SETTLED_FLOOR_UA)
    outside = [index for index, current in enumerate(currents) if abs(current - settled) > band]
    settle_s = (outside[-1] + 1) * window_s if outside else 0.0
    stop_s = len(currents) * window_s
    if settle_s > stop_s / 2:
        raise FigureError(f"{where}: the current is still moving, {currents[outside[-1]]:.4g} uA in "
                          f"the window ending at {1e6 * settle_s:.4g} us against {settled:.4g} uA at "
                          f"{1e6 * stop_s:.4g} us")
    return settled, settle_s


# NETLISTS
# The powerdown bench compares every node of two copies of the column, so the nodes are taken from
# the netlist that ran. Only relative includes are followed, because the kit's model files are
# included by absolute path and their devices count as leaves.

COMMENT = re.compile(r"\s[$;].*")
BRACES = re.compile(r"\{[^{}]*\}")
TRANSISTOR_MODEL = re.compile(r"sky130_fd_pr__[np]fet")
KIT_CELL_PREFIX = "sky130_fd_sc_"
KIT_DEVICE_PREFIX = "sky130_fd_pr__"  # the kit's devices are subcircuits of its model files


def spice_lines(path, deck):
    # A deck's first line is its title, comment or not.
    lines, skipping = [], False
    for number, raw in enumerate(read_text(path).lower().splitlines()):
        line = COMMENT.sub("", " " + raw).strip()
        if (deck and number == 0) or not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            skipping = True
        if skipping:
            skipping = not line.startswith(".endc")
            continue
        if line.startswith("+"):
            if not lines:
                raise FigureError(f"{path}: continuation line before any element")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def element_terminals(tokens, where):
    name, kind = tokens[0], tokens[0][0]
    if kind == "x":
        words = [token for token in tokens[1:] if "=" not in token]
        if len(words) < 2:
            raise FigureError(f"{where}: instance {name} has no nodes")
        return words[:-1], words[-1]
    if kind == "m":
        return tokens[1:5], tokens[5]
    if kind in "eg":
        return tokens[1:5], None
    if kind in "rcldvibfh":
        return tokens[1:3], None
    if kind == "a":
        return [], None  # XSPICE bridges and logic, outside the columns
    raise FigureError(f"{where}: cannot read element {name}")


class Netlist:
    def __init__(self, path, extra=(), ignore=()):
        self.path = path
        self.subcircuits = {}
        self.top = []
        seen = {Path(name).resolve() for name in ignore}
        self.read(path, seen, deck=True)
        for other in extra:
            self.read(other, seen, deck=False)

    def read(self, path, seen, deck=False):
        path = path.resolve()
        if path in seen:
            return
        seen.add(path)
        body = self.top
        for line in spice_lines(path, deck):
            tokens = BRACES.sub("0", line).split()
            if tokens[0] == ".include":
                target = tokens[1].strip("'\"")
                if not Path(target).is_absolute():
                    self.read(path.parent / target, seen)
            elif tokens[0] == ".subckt":
                ports = [token for token in tokens[2:] if "=" not in token]
                body = []
                self.subcircuits[tokens[1]] = (ports, body)
            elif tokens[0] == ".ends":
                body = self.top
            elif not tokens[0].startswith("."):
                nodes, model = element_terminals(tokens, path)
                body.append((tokens[0], nodes, model))


class Node:
    def __init__(self):
        self.names = set()  # (subcircuit, local name) at every level it passes
        self.channels = 0
        self.gates = 0
        self.others = 0
        self.scope = None  # subcircuit where it is local


def flatten(netlist, instance):
    top = {element[0]: element for element in netlist.top}
    if instance not in top:
        raise FigureError(f"the netlist has no instance {instance}")
    _, nodes, model = top[instance]
    if model not in netlist.subcircuits:
        raise FigureError(f"{instance} instantiates {model}, which the netlist does not define")
    ports = netlist.subcircuits[model][0]
    if len(ports) != len(nodes):
        raise FigureError(f"{instance} has {len(nodes)} nodes for the {len(ports)} ports of {model}")

    found = {}

    def node(name):
        return found.setdefault(name, Node())

    def expand(subcircuit, path, mapping):
        ports, body = netlist.subcircuits[subcircuit]
        local = {}

        def canonical(name):
            if name in mapping:
                return mapping[name]
            if name not in local:
                local[name] = "0" if name in ("0", "gnd") else f"{path}.{name}"
                node(local[name]).scope = subcircuit
            return local[name]

        for name in ports:
            node(mapping[name]).names.add((subcircuit, name))
        for name, terminals, child in body:
            names = [canonical(terminal) for terminal in terminals]
            for terminal, full in zip(terminals, names):
                node(full).names.add((subcircuit, terminal))
            if child in netlist.subcircuits:
                child_ports = netlist.subcircuits[child][0]
                if len(child_ports) != len(names):
                    raise FigureError(f"{path}.{name} has {len(names)} nodes for the "
                                      f"{len(child_ports)} ports of {child}")
                expand(child, f"{path}.{name}", dict(zip(child_ports, names)))
            elif name.startswith("x") and not child.startswith(KIT_DEVICE_PREFIX):
                raise FigureError(f"{path}.{name} instantiates {child}, which the netlist does not define")
            elif child and TRANSISTOR_MODEL.match(child) and len(names) == 4:
                drain, gate, source, _ = names
                node(drain).channels += 1
                node(source).channels += 1
                node(gate).gates += 1
            elif not name.startswith("c"):
                for full in names:
                    node(full).others += 1

    expand(model, instance, dict(zip(ports, nodes)))
    found.pop("0", None)
    return found, dict(zip(ports, nodes))


# POWER-DOWN NODES
# Each copy's own nodes are those inside it and the column output on its cmp port. In the latch and
# the kit's cells a node between the channels of two transistors and no gate is the inner node of a
# series stack, which may sit between two off devices as in any CMOS gate. latch_clk stops low in
# power-down, where the master loop holds the last decision and the slave follows it, so the nodes of
# both loops may end at either rail.
COPY_OUTPUTS = ("cmp",)
STACK_SCOPES = ("latch",)
LATCH_STATE = ("m", "m_n", "s", "s_n", "q")
APART_V = 0.010
START_V = 0.010


def stack_inner(node):
    in_scope = node.scope in STACK_SCOPES or (node.scope or "").startswith(KIT_CELL_PREFIX)
    return in_scope and node.channels == 2 and node.gates == 0 and node.others == 0


def latch_state(node):
    return any(subcircuit == "latch" and name in LATCH_STATE for subcircuit, name in node.names)


def copy_nodes(netlist, instance):
    found, ports = flatten(netlist, instance)
    own = {name[len(instance) + 1:]: name for name in found if name.startswith(instance + ".")}
    for port in COPY_OUTPUTS:
        if port not in ports:
            raise FigureError(f"{instance} has no port {port}")
        own[port] = ports[port]
    counted, state, left_out = {}, {}, {}
    for key, name in own.items():
        node = found[name]
        if stack_inner(node):
            left_out[key] = name
        elif latch_state(node):
            state[key] = name
        else:
            counted[key] = name
    return counted, state, left_out


CLAMPS = {
    "xcomparator.o1": "vdd", "xcomparator.o2": "vss", "xcomparator.o3": "vdd",
    "xcomparator.xinv1.sp": "vdd", "xcomparator.xinv1.sn": "vss",
    "xcomparator.xinv2.sp": "vdd", "xcomparator.xinv2.sn": "vss",
    "xcomparator.xreference.xstage.sp": "vdd", "xcomparator.vtrip": "vdd",
    "xcomparator.xpreamp.g_col": "vdd", "xcomparator.xpreamp.g_ramp": "vdd",
    "xcomparator.plate_col": "vdd", "xcomparator.plate_ramp": "vdd",
    "xcomparator.hold": "vdd", "xcomparator.hold_ref": "vdd",
    "vpre": "vdd", "vaz": "vdd", "nbias": "vss", "pbias": "vdd",
}


class NodeTable:
    def __init__(self, path):
        table = Table(path)
        self.path = path
        self.columns = {}
        for name, values in zip(table.names, table.columns):
            name = bare_name(name)
            if name in self.columns and (name != "time" or values != self.columns[name]):
                raise FigureError(f"{path}: more than one column {name}")
            self.columns[name] = values
        self.times = self.column("time")
        if any(later <= earlier for earlier, later in zip(self.times, self.times[1:])):
            raise FigureError(f"{path}: time does not rise strictly")

    def column(self, name):
        if name not in self.columns:
            raise FigureError(f"{self.path}: no column {name}")
        return self.columns[name]


def window_currents(table, name, window_s, scale_f, where):
    # The table holds one row a window, from time zero.
    times = table.times
    for index, time in enumerate(times):
        if abs(time - index * window_s) > 1e-3 * window_s:
            raise FigureError(f"{where}: row {index + 1} is at {time:.6g} s, not at {index} windows")
    charge = table.column(name)
    return [1e6 * scale_f * (later - earlier) / window_s for earlier, later in zip(charge, charge[1:])]


def powerdown_figures(folder):
    log = RunLog(folder)
    supply = log.value("supply")
    window_s = log.value("window_s")
    scale_f = log.value("charge_scale_f")
    for name, value in (("supply", supply), ("window_s", window_s), ("charge_scale_f", scale_f)):
        if value <= 0:
            raise FigureError(f"{log.path}: {name} {value:.6g} is not positive")
    table = NodeTable(folder / "nodes.txt")
    netlist = Netlist(folder / "run.sp")

    # Settled current of each start
    currents, settles = {}, []
    for copy in ("low", "high"):
        window = window_currents(table, f"charge_{copy}", window_s, scale_f, table.path)
        current, settle_s = settled_current(window, window_s, f"{table.path}: charge_{copy}")
        currents[copy] = current
        settles.append(settle_s)
    worst_current = max(currents, key=currents.get)

    # Nodes of both copies
    rails = {"vss": 0.0, "vdd": supply}
    copies = {}
    for copy, start in (("low", "vss"), ("high", "vdd")):
        counted, state, left_out = copy_nodes(netlist, f"x{copy}")
        copies[copy] = (counted, state, left_out)
        for key, name in {**counted, **state}.items():
            first = table.column(name)[0]
            if abs(first - rails[start]) > START_V:
                raise FigureError(f"{table.path}: {name} starts at {first:.4g} V, not at {start}")
    (low_counted, low_state, low_out), (high_counted, high_state, _) = copies["low"], copies["high"]
    if low_counted.keys() != high_counted.keys() or low_state.keys() != high_state.keys():
        raise FigureError(f"{netlist.path}: xlow and xhigh do not hold the same nodes")

    def end(name):
        return table.column(name)[-1]

    apart = []
    for key in sorted(low_counted):
        low, high = end(low_counted[key]), end(high_counted[key])
        if abs(low - high) > APART_V:
            apart.append(f"{key} ({low:.4g} V from vss, {high:.4g} V from vdd)")
    for key in sorted(low_state):
        low, high = end(low_state[key]), end(high_state[key])
        if any(min(abs(level), abs(level - supply)) > APART_V for level in (low, high)):
            apart.append(f"{key} ({low:.4g} V from vss, {high:.4g} V from vdd, off both rails)")

    # Deviation toward the other rail
    deviations = {}
    for copy, (counted, _, _) in copies.items():
        for key, rail in CLAMPS.items():
            if key not in counted:
                raise FigureError(f"{netlist.path}: the column has no node {key}")
            level = end(counted[key])
            deviations[f"{key} of x{copy}"] = supply - level if rail == "vdd" else level
    worst_clamp = max(deviations, key=deviations.get)

    print(f"nodes compared: {len(low_counted)} a copy, and {len(low_state)} latch state nodes held at "
          f"a rail ({', '.join(sorted(low_state))})", file=sys.stderr)
    print(f"left out as inner nodes of series stacks in the latch and kit cells: "
          f"{', '.join(sorted(low_out)) or 'none'}", file=sys.stderr)
    print(f"nodes apart: {'; '.join(apart) or 'none'}", file=sys.stderr)
    print(f"worst clamp: {worst_clamp}; larger current from the {worst_current} start", file=sys.stderr)
    return [
        ("analog_current_ua", currents[worst_current]),
        ("analog_current_low_ua", currents["low"]),
        ("analog_current_high_ua", currents["high"]),
        ("settle_us", 1e6 * max(settles)),
        ("clamp_error_mv", 1000 * deviations[worst_clamp]),
        ("nodes_compared", len(low_counted) + len(low_state)),
        ("nodes_apart", len(apart)),
    ]


def loads_figures(folder):
    log = RunLog(folder)
    charges = log.series("charge_")
    sources = log.series("source_")
    settles = log.series("settle_")
    if not len(charges) == len(sources) == 2:
        raise FigureError(f"{log.path}: {len(charges)} charges and {len(sources)} source levels, expected 2 each")
    span = sources[1] - sources[0]
    if span <= 0:
        raise FigureError(f"{log.path}: source_2 {sources[1]:.6g} V is not above source_1 {sources[0]:.6g} V")
    for index, settle in enumerate(settles, 1):
        if settle <= 0:
            raise FigureError(f"{log.path}: settle_{index} = {settle:.6g} s is not positive")

    # A source's current is negative while it delivers charge.
    column_load = -(charges[1] - charges[0]) / span
    ramp_load = log.value("ramp_load_f")
    for name, load in (("column", column_load), ("ramp", ramp_load)):
        if load <= 0:
            raise FigureError(f"{log.path}: the {name} load {load:.6g} F is not positive")
    return [
        ("column_load_ff", 1e15 * column_load),
        ("ramp_load_ff", 1e15 * ramp_load),
        ("vin_settle_ns", 1e9 * max(settles)),
    ]


BOLTZMANN = 1.380649e-23
KELVIN_AT_0C = 273.15


def noise_figures(folder):
    log = RunLog(folder)
    gain = log.value("gain_low")
    if gain <= 0:
        raise FigureError(f"{log.path}: gain_low {gain:.6g} is not positive")
    hold = log.value("hold_f")
    if hold <= 0:
        raise FigureError(f"{log.path}: hold_f {hold:.6g} F is not positive")
    kelvin = log.value("temperature_c") + KELVIN_AT_0C
    if kelvin <= 0:
        raise FigureError(f"{log.path}: temperature_c is below absolute zero")

    # Each hold capacitor keeps kT/C when its switch opens and moves its gate through Cos,
    # so it reaches the column divided by C/Cos. The two sides are uncorrelated.
    sampled = math.sqrt(2 * BOLTZMANN * kelvin / hold) * log.value("cos_ratio")
    amplifier = log.value("output_noise_v") / gain
    return [
        ("input_noise_uv", 1e6 * amplifier),
        ("input_noise_wide_uv", 1e6 * log.value("output_noise_wide_v") / gain),
        ("az_sampled_uv", 1e6 * sampled),
        ("total_noise_uv", 1e6 * math.hypot(amplifier, sampled)),
    ]


BENCHES = {
    "convert": convert_figures,
    "levels": levels_figures,
    "wakeup": wakeup_figures,
    "offset": offset_figures,
    "azloop": azloop_figures,
    "delay": delay_figures,
    "powerdown": powerdown_figures,
    "loads": loads_figures,
    "noise": noise_figures,
}


# COMMAND LINE

def format_value(value):
    if isinstance(value, int):
        return str(value)
    return f"{value + 0.0:.6g}"


def report(program, compute):
    try:
        figures = compute()
        for name, value in figures:
            if not math.isfinite(value):
                raise FigureError(f"{name} is not a finite number")
    except FigureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {format_value(value)}")
    return 0


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(f"usage: figures.py {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"figures.py {bench}: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    return report(f"figures.py {bench}", lambda: BENCHES[bench](Path(folder)))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
