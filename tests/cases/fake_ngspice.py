import bisect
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
for line in deck.splitlines():
    if match := re.match(r"\.param vdd=(\S+)", line):
        vdd = number(match[1])
    elif match := re.match(r"\.temp (\S+)", line):
        temp = number(match[1])
    elif match := re.match(r"\.param ten=(\S+)", line):
        ten = number(match[1])
    elif match := re.match(r"tran \S+ (\S+)", line):
        stop = number(match[1])
    elif match := re.match(r"wrdata (\S+) v\((\S+)\)", line):
        data, node = Path(match[1]), match[2]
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


points, time = [(0.0, 0.0)], ten + START_DELAY
previous, step, whole, count = code_at(time), 0.0, 0, 0
while time < stop and MODE != "stuck":
    code = code_at(time + PIN_EDGE)
    if code != previous:
        step, whole = settled_period(previous) - settled_period(code), 0
        previous = code
    period = settled_period(code) + LAG * DECAY ** whole * step
    if count < len(FIRST):
        period *= FIRST[count]
    whole += 1
    count += 1
    if code_at(time + period + PIN_EDGE) != code:
        period *= SETTLE_STRETCH
    points += [(time, 0.0), (time + RAMP, vdd), (time + DUTY * period, vdd), (time + DUTY * period + RAMP, 0.0)]
    time += period
end = stop / 2 if MODE == "short" else stop
points = [point for point in points if point[0] < end]
points.append((end, points[-1][1]))

# OUTPUT
print("Circuit: fake")
if MODE == "error":
    print("Error: unknown subckt: xdut vdd 0 vref en trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk quorx")
if MODE == "timestep":
    print("doAnalyses: TRAN:  Timestep too small; time = 2.1e-06, timestep = 1.25e-20: trouble with node \"clk\"")

if MODE == "empty":
    data.write_text("")
elif MODE != "missing":
    rows = [f" time            v({node})         "] + [f" {time:.8e}  {value:.8e} " for time, value in points]
    if MODE == "garbled":
        rows[len(rows) // 2] = " 1.00000000e-06  -nan(ind)x "
    data.write_text("\n".join(rows) + "\n")

print("Note: Simulation executed from .control section")
sys.exit(3 if MODE == "exit" else 0)
