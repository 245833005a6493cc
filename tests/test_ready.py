import sys

import pytest

from conftest import CASES
from oscmeas import MeasureError
import ready_current
import ready_gates

LIBRARY = """\
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""

NETLIST = """\
module quorx_ready(clk, en, ready);
  input clk;
  input en;
  output ready;
  wire clear_n;
  wire [1:0] sync;
  assign clear_n = en;
  sg13g2_inv_1 _3_ (
    .A(sync[1]),
    .Y(ready)
  );
  sg13g2_dfrbpq_1 _4_ (
    .CLK(clk),
    .D(1'h1),
    .Q(sync[0]),
    .RESET_B(clear_n)
  );
  /* a comment with sg13g2_inv_1 x ( .A(a) ); inside */
  sg13g2_dfrbpq_1 _5_ (.CLK(clk), .D(sync[0]), .Q(sync[1]), .RESET_B(clear_n));
endmodule
"""


# GATE NETLIST
def test_cells_take_the_library_port_order():
    lines = ready_gates.convert(NETLIST, LIBRARY, "gates", ["VDD", "VSS", "en", "clk", "ready"])
    assert lines == [
        ".subckt gates VDD VSS en clk ready",
        "x3_ ready sync_1 VDD VSS sg13g2_inv_1",
        "x4_ sync_0 clk VDD en VDD VSS sg13g2_dfrbpq_1",
        "x5_ sync_1 clk sync_0 en VDD VSS sg13g2_dfrbpq_1",
        ".ends gates",
    ]


@pytest.mark.parametrize("netlist, message", [
    (NETLIST.replace("sg13g2_inv_1 _3_", "sg13g2_inv_2 _3_"), "not in the cell library"),
    (NETLIST.replace("    .A(sync[1]),\n", ""), "leaves pin A unconnected"),
    (NETLIST.replace(".A(sync[1])", ".A(sync[1]), .B(en)"), "pins that the cell lacks: B"),
    (NETLIST.replace(".A(sync[1])", ".A({sync[0], en})"), "cannot be written"),
    ("module quorx_ready(clk);\nendmodule\n", "no standard-cell instance"),
])
def test_bad_netlists_fail(netlist, message):
    with pytest.raises(ready_gates.NetlistError, match=message):
        ready_gates.convert(netlist, LIBRARY, "gates", ["VDD", "VSS", "en", "clk", "ready"])


# CLOCK COPY
def square(period, stop, start, vdd=1.2, ramp=200e-12, step=20e-12):
    """A clock from start with linear ramps of the given 0 to 100% time."""
    times, values = [], []
    count = round(stop / step)
    for index in range(count + 1):
        time = index * step
        phase = (time - start) % period if time >= start else None
        if phase is None:
            level = 0.0
        elif phase < ramp:
            level = phase / ramp
        elif phase < period / 2:
            level = 1.0
        elif phase < period / 2 + ramp:
            level = 1 - (phase - period / 2) / ramp
        else:
            level = 0.0
        times.append(time)
        values.append(vdd * level)
    return times, values


def test_clock_copy_keeps_edges_and_ramp():
    times, values = square(62.5e-9, 0.5e-6, 0.1e-6)
    points = ready_current.clock_points(times, values, 1.2)
    rises = [begin for (begin, low), (end, high) in zip(points[1::2], points[2::2]) if high > low]
    # seven rising and six falling edges from 0.1 to 0.5 us
    assert len(points) == 1 + 2 * 13
    assert rises[0] == pytest.approx(0.1e-6, abs=2e-12)
    assert rises[1] - rises[0] == pytest.approx(62.5e-9, abs=2e-12)
    assert points[2][0] - points[1][0] == pytest.approx(200e-12, rel=0.05)
    assert [level for _, level in points[1:5]] == [0.0, 1.2, 1.2, 0.0]


def test_clock_copy_needs_edges():
    times = [index * 1e-9 for index in range(100)]
    with pytest.raises(MeasureError, match="2 of each needed"):
        ready_current.clock_points(times, [0.0] * 100, 1.2)


# CURRENT
@pytest.fixture
def fake_simulator(monkeypatch, tmp_path):
    gates = tmp_path / "gates.spice"
    gates.write_text(".subckt quorx_ready_gates VDD VSS en clk ready\n.ends\n")
    monkeypatch.setattr(ready_current, "GATES", gates)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("QUORX_NGSPICE", f"{sys.executable} {CASES / 'fake_ready_ngspice.py'}")
    return tmp_path


WINDOWS = {"counting": (0.3e-6, 0.5e-6), "ready": (0.6e-6, 0.7e-6)}


def test_currents_are_read_from_the_run(fake_simulator, monkeypatch):
    monkeypatch.setenv("FAKE_COUNTING_UA", "3.4567")
    monkeypatch.setenv("FAKE_READY_UA", "0.0123")
    points = ready_current.clock_points(*square(62.5e-9, 0.5e-6, 0.1e-6), 1.2)
    figures = ready_current.currents_ua(fake_simulator, "tt", 1.2, 27, points, 100e-9, WINDOWS)
    assert figures == {"counting": (pytest.approx(3.4567), 0.0), "ready": (pytest.approx(0.0123), 100.0)}
    deck = (fake_simulator / "ready_current.sp").read_text()
    assert "mos_tt" in deck and ".temp 27" in deck and "from=3.000000e-07 to=5.000000e-07" in deck
    assert "tran 1n 7.000000e-07" in deck


def test_clock_copy_repeats_its_last_period():
    times, values = square(62.5e-9, 0.5e-6, 0.1e-6)
    rises = ready_current.rising_points(ready_current.clock_points(times, values, 1.2, rises_to=12))
    assert len(rises) == 12
    assert rises[-1] - rises[-2] == pytest.approx(62.5e-9, abs=2e-12)
    assert rises[-1] == pytest.approx(0.1e-6 + 100e-12 + 11 * 62.5e-9, abs=5e-12)   # mid-ramp


@pytest.mark.parametrize("mode, message", [
    ("error", "timestep too small"),
    ("garbled", "not a number"),
    ("twice", "2 times"),
    ("silent", "0 times"),
])
def test_failed_or_garbled_runs_fail(fake_simulator, monkeypatch, mode, message):
    monkeypatch.setenv("FAKE_READY_MODE", mode)
    with pytest.raises(MeasureError, match=message):
        ready_current.currents_ua(fake_simulator, "tt", 1.2, 27, [(0.0, 0.0)], None, WINDOWS)


def test_current_needs_the_gate_netlist(fake_simulator, monkeypatch):
    monkeypatch.setattr(ready_current, "GATES", fake_simulator / "missing.spice")
    with pytest.raises(MeasureError, match="make rtl"):
        ready_current.currents_ua(fake_simulator, "tt", 1.2, 27, [(0.0, 0.0)], None, WINDOWS)


def test_a_negative_current_fails(fake_simulator, monkeypatch):
    monkeypatch.setenv("FAKE_READY_UA", "-3.2")
    with pytest.raises(MeasureError, match="not a current"):
        ready_current.currents_ua(fake_simulator, "tt", 1.2, 27, [(0.0, 0.0)], None, WINDOWS)


# SUPPLY BY BLOCK
def test_split_top_gives_each_block_a_supply():
    import supply
    top = ".subckt quorx VDD VSS EN CLK\nxa VDD VSS EN n1 cell_a\nxb VDD VSS n1 CLK cell_b\n.ends quorx\n"
    text, blocks = supply.split_top(top)
    assert blocks == ["xa", "xb"]
    assert text.splitlines() == [".subckt quorx_split VDD_xa VDD_xb VSS EN CLK", "xa VDD_xa VSS EN n1 cell_a",
                                 "xb VDD_xb VSS n1 CLK cell_b", ".ends quorx_split"]
    fixture = supply.split_fixture("vsupply vdd 0 {vdd}\nxdut vdd 0 vref en trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk ready quorx\n",
                                   blocks)
    assert "vblock_xa block_xa 0 {vdd}" in fixture
    assert "xdut block_xa block_xb 0 vref en trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk ready quorx_split" in fixture


@pytest.mark.parametrize("top, fixture, message", [
    (".subckt quorx VSS EN\nxa VSS EN cell_a\n.ends quorx\n", "", "no instances on VDD"),
    (".subckt quorx VDD VSS EN\nxa VDD VSS EN cell_a\n.ends quorx\n", "xdut vdd 0 en quorx\n", "does not instantiate"),
])
def test_split_refuses_other_netlists(top, fixture, message):
    import supply
    with pytest.raises(MeasureError, match=message):
        text, blocks = supply.split_top(top)
        supply.split_fixture(fixture, blocks)
