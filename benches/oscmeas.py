import bisect
import math
import os
import re
import shlex
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TARGET_MHZ = 16.0
NOMINAL_PERIOD = 1 / 16e6
MID_CODE = 64
TOP_CODE = 127
TRIM_BITS = 7
EN_RISE = 100e-9
CORE = "xdut.trig"     # the 32 MHz core, one rising edge a core period
EDGE = 200e-12
SKEW = 5e-12  # trim bit to bit
CODE_CHANGE = EDGE + (TRIM_BITS - 1) * SKEW

LOG_ERROR = re.compile(r"^[ \t]*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|interrupted due to error",
                       re.IGNORECASE | re.MULTILINE)


class MeasureError(Exception):
    pass


# CORNER
@dataclass
class Corner:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float


def corner_from_environment():
    values = {}
    for name in ("HEADER", "NETLIST", "DIR", "VDD", "TEMP"):
        value = os.environ.get(f"SIGNOFF_{name}")
        if not value:
            raise MeasureError(f"SIGNOFF_{name} is not set")
        values[name] = value
    try:
        vdd, temp = float(values["VDD"]), float(values["TEMP"])
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD={values['VDD']} or SIGNOFF_TEMP={values['TEMP']} is not a number") from None
    return Corner(Path(values["HEADER"]).resolve(), Path(values["NETLIST"]).resolve(), Path(values["DIR"]).resolve(), vdd, temp)


# TRIM LAW
def period_factor(code):
    """Period relative to its code-64 value, as the trim bank is designed."""
    return (0.65 + 0.7 * code / TOP_CODE) / (0.65 + 0.7 * MID_CODE / TOP_CODE)


def expected_period(code):
    return NOMINAL_PERIOD * period_factor(code)


def law_code(code, mhz, target=TARGET_MHZ):
    """The code that the period law predicts for the target, from one measured code."""
    factor = period_factor(code) * mhz / target
    return clamp_code(((factor * (0.65 + 0.7 * MID_CODE / TOP_CODE)) - 0.65) * TOP_CODE / 0.7)


def clamp_code(value):
    return min(TOP_CODE, max(0, round(value)))


def nearest(frequencies, target=TARGET_MHZ):
    """The code, of a dict code to MHz, whose frequency is nearest the target."""
    return min(sorted(frequencies), key=lambda code: abs(frequencies[code] - target))


# DECK
def spice_time(seconds):
    return f"{seconds * 1e9:.4f}n"


def bit_level(code, bit):
    return "{vdd}" if code >> bit & 1 else "0"


def dc_trim(code):
    lines = []
    for bit in reversed(range(TRIM_BITS)):
        lines += [f"vtrim{bit} trim{bit}_drive 0 {bit_level(code, bit)}", f"rtrim{bit} trim{bit}_drive trim{bit} 1k"]
    return lines


def swept_trim(codes, changes):
    """PWL trim sources that apply codes[k] from changes[k] on, with 200 ps edges.

    Each bit switches SKEW later than the bit below it. Where several sources share
    a breakpoint, ngspice can take a zero-length step there and stop with 'timestep
    too small'.
    """
    lines = []
    for bit in reversed(range(TRIM_BITS)):
        points = [f"0 {bit_level(codes[0], bit)}"]
        for previous, code, time in zip(codes, codes[1:], changes[1:]):
            if bit_level(previous, bit) != bit_level(code, bit):
                begin = time + bit * SKEW
                points += [f"{spice_time(begin)} {bit_level(previous, bit)}", f"{spice_time(begin + EDGE)} {bit_level(code, bit)}"]
        lines.append(f"vtrim{bit} trim{bit}_drive 0 pwl(")
        lines += [f"+ {' '.join(points[index:index + 8])}" for index in range(0, len(points), 8)]
        lines += ["+ )", f"rtrim{bit} trim{bit}_drive trim{bit} 1k"]
    return lines


def write_deck(path, corner, title, trim, stop, max_step, overrides=(), node="clk"):
    """Write a transient deck that saves one node with wrdata. Returns the data file."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set, so the standard cells cannot be found")
    stdcell = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    data = path.with_suffix(".txt")
    data.unlink(missing_ok=True)
    lines = [
        f"* {title}",
        f'.include "{corner.header}"',
        *overrides,
        f".param ten={spice_time(EN_RISE)}",
        f'.include "{corner.netlist}"',
        f'.include "{ROOT / "ip/quorx.sp"}"',
        f'.include "{ROOT / "build/rtl/quorx_ready.sp"}"',
        f'.include "{stdcell}"',
        f'.include "{ROOT / "benches/fixture.inc"}"',
        "",
        "* TRIM INPUTS",
        *trim,
        "",
        f".save v({node})",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {spice_time(max_step)} {spice_time(stop)} 0 {spice_time(max_step)}",
        f"wrdata {data} v({node})",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")
    return data


# NGSPICE
def first_error(text):
    match = LOG_ERROR.search(text)
    if not match:
        return None
    start = text.rfind("\n", 0, match.start()) + 1
    end = text.find("\n", match.end())
    return text[start:end if end >= 0 else len(text)].strip()[:160]


def run_ngspice(deck):
    command = shlex.split(os.environ.get("QUORX_NGSPICE", "ngspice"))
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        try:
            done = subprocess.run([*command, "-b", deck.name], cwd=deck.parent, stdout=output,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except OSError as error:
            raise MeasureError(f"cannot start {command[0]}: {error.strerror}") from None
    problem = first_error(log.read_text(errors="replace"))
    if problem:
        raise MeasureError(f"{deck.name}: ngspice printed '{problem}' (see {log})")
    if done.returncode:
        raise MeasureError(f"{deck.name}: ngspice exited with code {done.returncode} (see {log})")


def read_wrdata(path, stop, node="clk"):
    """Times and values of a one-vector wrdata file, checked to reach the stop time."""
    if not path.is_file():
        raise MeasureError(f"ngspice wrote no {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    if lines[0].split() != ["time", f"v({node})"]:
        raise MeasureError(f"{path} starts with {lines[0].strip()[:60]!r}, not the column names time v({node})")

    times, values = [], []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        try:
            time, value = (float(word) for word in words)
        except ValueError:
            raise MeasureError(f"{path} line {number} cannot be read: {line.strip()[:60]!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)) or (times and time < times[-1]):
            raise MeasureError(f"{path} line {number} is out of order or not finite: {line.strip()[:60]!r}")
        times.append(time)
        values.append(value)

    if len(times) < 2:
        raise MeasureError(f"{path} holds no waveform")
    if times[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path} ends at {times[-1] * 1e6:.4f} us, short of the {stop * 1e6:.4f} us asked")
    return times, values


def simulate(path, corner, title, trim, stop, max_step, overrides=(), node="clk"):
    data = write_deck(path, corner, title, trim, stop, max_step, overrides, node)
    run_ngspice(path)
    return read_wrdata(data, stop, node)


# WAVEFORM
def crossings(times, values, level, band, rising=True):
    """Times at which the signal passes the level, linearly interpolated.

    The signal must fall a band below the level before the next crossing counts,
    so a slow or ringing edge gives one crossing only.
    """
    sign = 1 if rising else -1
    found, armed = [], False
    for index in range(1, len(values)):
        before, after = sign * (values[index - 1] - level), sign * (values[index] - level)
        if before < -band:
            armed = True
        if armed and before < 0 <= after:
            fraction = -before / (after - before)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
            armed = False
    return found


def rising_edges(times, values, vdd):
    return crossings(times, values, vdd / 2, 0.1 * vdd)


def falling_edges(times, values, vdd):
    return crossings(times, values, vdd / 2, 0.1 * vdd, rising=False)


def window_edges(rises, start, end, settle, measure, label):
    """The measure+1 rising edges in the window that follow the settle periods after its first edge."""
    first, last = bisect.bisect_left(rises, start), bisect.bisect_left(rises, end)
    needed = settle + measure + 1
    if last - first < needed:
        raise MeasureError(f"{label}: {last - first} rising edges between {start * 1e6:.4f} and {end * 1e6:.4f} us, "
                           f"{needed} needed")
    return rises[first + settle:first + needed]


def frequency_mhz(edges):
    return (len(edges) - 1) / (edges[-1] - edges[0]) / 1e6


def duty_pct(edges, falls):
    """High time over period, summed over the periods between the edges."""
    high = 0.0
    for rise, next_rise in zip(edges, edges[1:]):
        index = bisect.bisect_right(falls, rise)
        if index == len(falls) or falls[index] >= next_rise:
            raise MeasureError(f"no CLK falling edge between {rise * 1e6:.4f} and {next_rise * 1e6:.4f} us")
        high += falls[index] - rise
    return 100 * high / (edges[-1] - edges[0])


def largest_step_pct(frequencies):
    """Largest change between adjacent codes, over the lower of the two frequencies, with the first code."""
    return max((abs(second - first) / min(first, second) * 100, code)
               for code, (first, second) in enumerate(zip(frequencies, frequencies[1:])))


# OUTPUT
def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
