import bisect
import math
import os
import re
import sys
from pathlib import Path

# CLOCK MODEL
F64 = float(os.environ.get("FAKE_F64_MHZ", "16.5")) * 1e6
VDD_SLOPE = float(os.environ.get("FAKE_VDD_SLOPE", "0.05"))  # per volt
TEMP_SLOPE = float(os.environ.get("FAKE_TEMP_SLOPE", "-1e-4"))  # per kelvin
TEMP_BOW = float(os.environ.get("FAKE_TEMP_BOW", "0"))  # per kelvin squared, from 27 C
CODE_BOW = float(os.environ.get("FAKE_CODE_BOW", "0"))  # per code squared, from code 64
# The first periods after start-up, as multiples of the settled one.
FIRST = [float(word) for word in os.environ.get("FAKE_FIRST", "").split(",") if word]
DUTY = 0.47
SETTLE_STRETCH = 1.05  # the period that a code change cuts
# A converter that lags behind a code change: the n-th whole period after the change (n from 0)
# carries LAG * DECAY**n of the step from the previous code's period.
LAG = float(os.environ.get("FAKE_LAG", "0"))
DECAY = float(os.environ.get("FAKE_LAG_DECAY", "0.7"))
START_DELAY = 0.3e-6
RAMP = 300e-12
PIN_EDGE = 250e-12  # a period that starts while the trim pins move runs at the new code
CHANGE_DELAY = 1e-9  # from the core edge to the LSB pin's crossing, under the trim bench's sequencer

MODE = os.environ.get("FAKE_NGSPICE_MODE", "model")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", word.lower())
    return float(match[1]) * SCALE.get(match[2], 1)


def level(word):
    return 1 if word == "{vdd}" or number(word) > 0 else 0


def frequency(code, vdd, temp):
    factor = (0.65 + 0.7 * code / 127) / (0.65 + 0.7 * 64 / 127)
    bows = (1 + TEMP_BOW * (temp - 27) ** 2) * (1 + CODE_BOW * (code - 64) ** 2)
    return F64 / factor * (1 + VDD_SLOPE * (vdd - 1.2)) * (1 + TEMP_SLOPE * (temp - 27)) * bows


# DECK
deck = Path(sys.argv[-1]).read_text().replace("\n+", " ")
vdd, temp, ten = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), 0.0
trim = {}
go, inverted, sequenced = None, False, False
for line in deck.splitlines():
    if match := re.match(r"\.param vdd=(\S+)", line):
        vdd = number(match[1])
    elif match := re.match(r"\.temp (\S+)", line):
        temp = number(match[1])
    elif match := re.match(r"\.param ten=(\S+)", line):
        ten = number(match[1])
    elif match := re.match(r"tran \S+ (\S+)", line):
        stop = number(match[1])
    elif match := re.match(r"wrdata (\S+) (.*)$", line):
        data, nodes = Path(match[1]), re.findall(r"v\(([^)]+)\)", match[2])
        node = nodes[0]
    elif match := re.match(r"vsweep_go \S+ 0 pwl\(0 0 (\S+) 0 (\S+) ", line):
        go, sequenced = (number(match[1]) + number(match[2])) / 2, True
    elif line.startswith("asweep_pins "):
        inverted = line.split()[-1] == "sweep_down"
    elif match := re.match(r"vtrim(\d) \S+ 0 pwl\((.*)\)", line):
        words = match[2].split()
        trim[int(match[1])] = ([number(word) for word in words[::2]], [level(word) for word in words[1::2]])
    elif match := re.match(r"vtrim(\d) \S+ 0 (\S+)$", line):
        trim[int(match[1])] = ([0.0], [level(match[2])])


def code_at(time):
    code = 0
    for bit, (times, levels) in trim.items():
        code |= levels[bisect.bisect_right(times, time) - 1] << bit
    return code


# WAVEFORM
def settled_period(code):
    # The core node runs at twice the CLK frequency.
    return 1 / frequency(code, vdd, temp) / (2 if node == "xdut.trig" else 1)


def sequencer_code(count):
    return TOP - count if inverted else count


def hold(code):
    """Core periods that the trim bench's sequencer holds a code for."""
    return 3 if code < 32 else 2


TAIL_EDGES = 4

TOP = 127
points, time = [(0.0, 0.0)], ten + START_DELAY
lsb_points, done_at = [], None
if sequenced:
    # The trim bench's sequencer: from GO on, the count steps right after the rising edge that
    # ends a code's hold, and DONE rises on the fourth edge after the last step.
    count, pending, tail = 0, 0, 0
    previous = sequencer_code(count)
    lsb_points.append((0.0, vdd * (previous & 1)))
else:
    previous = code_at(time)
step, whole, number_of_periods = 0.0, 0, 0
while time < stop and MODE != "stuck":
    changed = False
    if sequenced:
        if go is not None and time >= go:
            if count == TOP:
                tail += 1
                if tail == TAIL_EDGES:
                    done_at = time
            elif pending + 1 == hold(sequencer_code(count)):
                pending, count, changed = 0, count + 1, True
            else:
                pending += 1
        code = sequencer_code(count)
        if changed:
            level_before = vdd * (previous & 1)
            lsb_points += [(time + CHANGE_DELAY - PIN_EDGE / 2, level_before), (time + CHANGE_DELAY + PIN_EDGE / 2, vdd * (code & 1))]
    else:
        code = code_at(time + PIN_EDGE)
    if code != previous:
        step, whole = settled_period(previous) - settled_period(code), 0
        previous = code
    period = settled_period(code) + LAG * DECAY ** whole * step
    if number_of_periods < len(FIRST):
        period *= FIRST[number_of_periods]
    whole += 1
    number_of_periods += 1
    if changed or (not sequenced and code_at(time + period + PIN_EDGE) != code):
        period *= SETTLE_STRETCH
    points += [(time, 0.0), (time + RAMP, vdd), (time + DUTY * period, vdd), (time + DUTY * period + RAMP, 0.0)]
    time += period
    if done_at is not None:
        break
end = done_at + 2 * RAMP if done_at is not None else stop
end = stop / 2 if MODE == "short" else end
points = [point for point in points if point[0] < end]
points.append((end, points[-1][1]))


def value_at(trace, moment):
    """Piecewise-linear value of a list of (time, value) points, held after the last."""
    index = bisect.bisect_right(trace, (moment, math.inf)) - 1
    if index < 0:
        return trace[0][1]
    if index + 1 == len(trace):
        return trace[index][1]
    (t0, v0), (t1, v1) = trace[index], trace[index + 1]
    return v0 + (v1 - v0) * (moment - t0) / (t1 - t0)


traces = {node: points}
if sequenced:
    done_points = [(0.0, 0.0)] + ([(done_at + RAMP / 2, 0.0), (done_at + RAMP, vdd)] if done_at is not None else [])
    traces |= {"trim0": lsb_points, "sweep_done": done_points}
moments = sorted({moment for name in nodes for moment, _ in traces[name]})
moments = [moment for moment in moments if moment <= end]

# OUTPUT
print("Circuit: fake")
if MODE == "error":
    print("Error: unknown subckt: xdut vdd 0 vref en trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk quorx")
if MODE == "timestep":
    print("doAnalyses: TRAN:  Timestep too small; time = 2.1e-06, timestep = 1.25e-20: trouble with node \"clk\"")

if MODE == "empty":
    data.write_text("")
elif MODE != "missing":
    rows = [" time " + " ".join(f"v({name})" for name in nodes)]
    rows += [f" {moment:.8e} " + " ".join(f"{value_at(traces[name], moment):.8e}" for name in nodes) for moment in moments]
    if MODE == "garbled":
        rows[len(rows) // 2] = " 1.00000000e-06  -nan(ind)x "
    data.write_text("\n".join(rows) + "\n")

print("Note: Simulation executed from .control section")
sys.exit(3 if MODE == "exit" else 0)
