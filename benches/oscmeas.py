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
SKEW = 5e-12   # trim bit to bit, so no two pin edges share a breakpoint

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
# Period over its code-64 value at 1.2 V and 27 C, linear between these codes, from the tt table
# of make model (model/tables/tt.tbl). The five corners' tables lie within 1.2% of it
# (doc/notes/trim-law.md).
LAW = ((0, 0.5677), (32, 0.7794), (64, 1.0), (127, 1.4072))


def period_factor(code):
    """Period relative to its code-64 value, by the trim law."""
    for (low, first), (high, second) in zip(LAW, LAW[1:]):
        if code <= high or high == TOP_CODE:
            return first + (second - first) * (code - low) / (high - low)
    raise MeasureError(f"code {code} is outside the trim law")


def expected_period(code):
    return NOMINAL_PERIOD * period_factor(code)


def law_code(code, mhz, target=TARGET_MHZ):
    """The code that the trim law predicts for the target, from one measured code."""
    factor = period_factor(code) * mhz / target
    for (low, first), (high, second) in zip(LAW, LAW[1:]):
        if factor <= second or high == TOP_CODE:
            return clamp_code(low + (factor - first) / (second - first) * (high - low))
    raise MeasureError(f"period factor {factor:g} is outside the trim law")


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


LONG_HOLD_BELOW = 32   # codes below this hold for three core periods in a sequenced sweep, the rest for two
TAIL_EDGES = 4         # core edges from the last change to SWEEP_DONE


def hold_periods(code):
    """Core periods that a sequenced sweep holds a code for: the last is measured, the others dropped.

    The converter's lag after a change lasts about 300 ns, so the short periods of the low codes
    are given one more to settle (doc/notes/trim-sweep-settle.md)."""
    return 3 if code < LONG_HOLD_BELOW else 2


def sequenced_trim(direction, go):
    """Trim pins driven through 1 kOhm by the trim bench's code sequencer, in XSPICE gates.

    From GO on, a synchronous counter clocked by the core node's rising edges steps right after
    an edge, once the code has been held for hold_periods(code) core periods. Two flops count the
    edges since the last step (E1 after one, E2 after two); a code from 32 steps on E1, a lower
    one on E2. Count bit i toggles on a step where the bits below it are all 1. The count
    saturates at 127, and SWEEP_DONE rises on the TAIL_EDGES-th edge after the last step. Bit i
    switches SKEW later than the bit below it, with 200 ps pin edges. The downward sweep takes
    the pins through an inverting bridge, so its code is 127 less the count, and a code below
    32 is a count above 95.
    """
    if direction not in ("up", "down"):
        raise MeasureError(f"there is no sweep direction {direction!r}")
    if LONG_HOLD_BELOW != 32:
        raise MeasureError("the sequencer decodes a long hold from count bits 5 and 6, for codes below 32 only")
    bits = range(TRIM_BITS)
    msb_first = list(reversed(bits))
    pins, long_gate = ("sweep_down", "sweep_gate") if direction == "down" else ("sweep_up", "sweep_nor")
    lines = [
        f"vsweep_go sweep_go 0 pwl(0 0 {spice_time(go)} 0 {spice_time(go + EDGE)} {{vdd}})",
        f"asweep_in [{CORE} sweep_go] [sweep_clk sweep_go_d] sweep_in",
        # COUNT ENABLE: GO and not yet 127
        f"asweep_full [{' '.join(f'sweep_b{bit}' for bit in bits)}] sweep_full sweep_gate",
        "asweep_open sweep_full sweep_open sweep_not",
        "asweep_en [sweep_go_d sweep_open] sweep_t sweep_gate",
        # HOLD: E1 and E2 count the edges since the last step; a code below 32 waits for E2
        f"asweep_long [sweep_b5 sweep_b6] sweep_long {long_gate}",
        "asweep_short sweep_long sweep_short sweep_not",
        "asweep_idle [sweep_e1 sweep_e2] sweep_idle sweep_nor",
        "asweep_e1n [sweep_t sweep_idle] sweep_e1_next sweep_gate",
        "asweep_e2n [sweep_t sweep_e1 sweep_long] sweep_e2_next sweep_gate",
        "asweep_e1 sweep_e1_next sweep_clk null null sweep_e1 sweep_e1_b sweep_flop",
        "asweep_e2 sweep_e2_next sweep_clk null null sweep_e2 sweep_e2_b sweep_flop",
        "asweep_e1s [sweep_e1 sweep_short] sweep_e1_short sweep_gate",
        "asweep_due [sweep_e1_short sweep_e2] sweep_due sweep_or",
        "asweep_c0 [sweep_t sweep_due] sweep_carry0 sweep_gate",
    ]
    for bit in bits:
        if bit:
            lines.append(f"asweep_c{bit} [sweep_carry{bit - 1} sweep_b{bit - 1}] sweep_carry{bit} sweep_gate")
        lines += [
            f"asweep_x{bit} [sweep_b{bit} sweep_carry{bit}] sweep_b{bit}_next sweep_xor",
            f"asweep_b{bit} sweep_b{bit}_next sweep_clk null null sweep_b{bit} sweep_b{bit}_b sweep_flop{bit}",
        ]
    # DONE: the last code held for TAIL_EDGES edges
    tail = ["sweep_full"] + [f"sweep_s{index}" for index in range(1, TAIL_EDGES)] + ["sweep_done_d"]
    lines += [f"asweep_s{index} {before} sweep_clk null null {after} sweep_s{index}_b sweep_flop"
              for index, (before, after) in enumerate(zip(tail, tail[1:]), 1)]
    lines += [
        # PINS
        f"asweep_pins [{' '.join(f'sweep_b{bit}' for bit in msb_first)}] [{' '.join(f'trim{bit}_drive' for bit in msb_first)}] {pins}",
        "asweep_done [sweep_done_d] [sweep_done] sweep_up",
        *[f"rtrim{bit} trim{bit}_drive trim{bit} 1k" for bit in msb_first],
        ".model sweep_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        ".model sweep_gate d_and(rise_delay=1p fall_delay=1p)",
        ".model sweep_or d_or(rise_delay=1p fall_delay=1p)",
        ".model sweep_nor d_nor(rise_delay=1p fall_delay=1p)",
        ".model sweep_not d_inverter(rise_delay=1p fall_delay=1p)",
        ".model sweep_xor d_xor(rise_delay=1p fall_delay=1p)",
        ".model sweep_flop d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic=0)",
        *[f".model sweep_flop{bit} d_dff(clk_delay=1p rise_delay={spice_time(1e-12 + bit * SKEW)} "
          f"fall_delay={spice_time(1e-12 + bit * SKEW)} ic=0)" for bit in bits],
        f".model sweep_up dac_bridge(out_low=0 out_high={{vdd}} t_rise={spice_time(EDGE)} t_fall={spice_time(EDGE)})",
        f".model sweep_down dac_bridge(out_low={{vdd}} out_high=0 t_rise={spice_time(EDGE)} t_fall={spice_time(EDGE)})",
    ]
    return lines


def write_deck(path, corner, title, trim, stop, max_step, overrides=(), node="clk", control=(), after=(), fixture=None,
               save=()):
    """Write a transient deck that saves one node, or a list of nodes, with wrdata. Returns the data file.

    control holds .control lines that come before the transient (a stop condition), after those that
    follow it (measures), fixture the files that stand in for the bench fixture, and save the
    vectors that those measures need beside the nodes."""
    nodes = [node] if isinstance(node, str) else list(node)
    vectors = " ".join(f"v({name})" for name in nodes)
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
        *(f'.include "{path}"' for path in (fixture or [ROOT / "benches/fixture.inc"])),
        "",
        "* TRIM INPUTS",
        *trim,
        "",
        f".save {' '.join([vectors, *save])}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        f"tran {spice_time(max_step)} {spice_time(stop)} 0 {spice_time(max_step)}",
        f"wrdata {data} {vectors}",
        *after,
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
    times, (values,) = read_columns(path, stop, [node])
    return times, values


def read_columns(path, stop, nodes):
    """Times and one list of values a node, of a wrdata file of the nodes in order.

    With stop None the file may end anywhere; the caller checks where it ended.
    """
    if not path.is_file():
        raise MeasureError(f"ngspice wrote no {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = ["time", *(f"v({node})" for node in nodes)]
    if lines[0].split() != names:
        raise MeasureError(f"{path} starts with {lines[0].strip()[:60]!r}, not the column names {' '.join(names)}")

    times, columns = [], [[] for _ in nodes]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != len(names):
                raise ValueError
            time, *values = (float(word) for word in words)
        except ValueError:
            raise MeasureError(f"{path} line {number} cannot be read: {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in (time, *values)) or (times and time < times[-1]):
            raise MeasureError(f"{path} line {number} is out of order or not finite: {line.strip()[:60]!r}")
        times.append(time)
        for column, value in zip(columns, values):
            column.append(value)

    if len(times) < 2:
        raise MeasureError(f"{path} holds no waveform")
    if stop is not None and times[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path} ends at {times[-1] * 1e6:.4f} us, short of the {stop * 1e6:.4f} us asked")
    return times, columns


def simulate(path, corner, title, trim, stop, max_step, overrides=(), node="clk"):
    data = write_deck(path, corner, title, trim, stop, max_step, overrides, node)
    run_ngspice(path)
    return read_wrdata(data, stop, node)


def simulate_columns(path, corner, title, trim, stop, max_step, nodes, control=()):
    """Several nodes of one run, which may end before stop on a condition in control."""
    data = write_deck(path, corner, title, trim, stop, max_step, (), nodes, control)
    run_ngspice(path)
    return read_columns(data, None, nodes)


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
