"""Supply current of each block of Quorx at the code trimmed at the corner's own supply and temperature."""

import os
import re
import sys

import drift
import oscmeas
import osc_post
import ready_current
from oscmeas import EN_RISE, ROOT, MeasureError

WINDOW = (EN_RISE + 0.9e-6, EN_RISE + 1.4e-6)
INSTANCE = re.compile(r"^(x\w+) VDD ", re.MULTILINE)


def split_top(text):
    """The top cell with every block on a supply pin of its own, VDD_<instance>, as the subcircuit quorx_split."""
    blocks = INSTANCE.findall(text)
    if not blocks or ".subckt quorx VDD VSS" not in text:
        raise MeasureError("ip/quorx.sp holds no instances on VDD")
    text = INSTANCE.sub(lambda match: f"{match[1]} VDD_{match[1]} ", text)
    pins = " ".join(f"VDD_{block}" for block in blocks)
    text = text.replace(".subckt quorx VDD VSS", f".subckt quorx_split {pins} VSS").replace(".ends quorx", ".ends quorx_split")
    return text, blocks


def split_fixture(text, blocks):
    """The bench fixture with its device under test on one source a block."""
    line = "xdut vdd 0 vref en trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk ready quorx"
    if line not in text:
        raise MeasureError("benches/fixture.inc does not instantiate xdut as the split expects")
    sources = [f"vblock_{block} block_{block} 0 {{vdd}}" for block in blocks]
    pins = " ".join(f"block_{block}" for block in blocks)
    return text.replace(line, "\n".join(sources + [line.replace("xdut vdd 0", f"xdut {pins} 0").replace(" quorx", " quorx_split")]))


def split_run(corner, code, name):
    top, blocks = split_top((ROOT / "ip/quorx.sp").read_text())
    folder = corner.folder
    (folder / "quorx_split.sp").write_text(top)
    (folder / "fixture_split.inc").write_text(split_fixture((ROOT / "benches/fixture.inc").read_text(), blocks))
    deck = folder / f"{name}.sp"
    measures = []
    for block in blocks:
        measures += [f"meas tran idd_{block} avg i(vblock_{block}) from={WINDOW[0]:.6e} to={WINDOW[1]:.6e}",
                     f'echo "block {block} = $&idd_{block}"']
    data = oscmeas.write_deck(deck, corner, f"Quorx supply by block, code {code}", oscmeas.dc_trim(code), WINDOW[1],
                              300e-12, after=measures, fixture=[folder / "quorx_split.sp", folder / "fixture_split.inc"],
                              save=[f"i(vblock_{block})" for block in blocks])
    oscmeas.run_ngspice(deck)
    log = deck.with_suffix(".log").read_text(errors="replace")
    currents = {}
    for block in blocks:
        found = re.findall(rf"^block {block} = (\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"{deck.name}: the current of {block} is printed {len(found)} times, not once")
        currents[block] = -float(found[0]) * 1e6
    times, values = oscmeas.read_wrdata(data, WINDOW[1])
    return currents, times, values


def main():
    corner = oscmeas.corner_from_environment()
    settings = drift.options([])
    code, found = drift.search(lambda trial: drift.run_code(corner, settings, trial, corner.vdd, corner.temp,
                                                            f"search_code{trial:03d}")[0])
    currents, times, values = split_run(corner, code, "supply")
    figures = {"code": code, "freq_mhz": found[code]}
    figures |= {f"idd_{block[1:]}_ua": value for block, value in currents.items() if block != "xready"}

    # READY runs as RTL in the deck, so its gates are simulated apart on this run's CLK.
    points = ready_current.clock_points(times, values, corner.vdd, rises_to=osc_post.READY_EDGE + 10)
    rises = [time for time in ready_current.rising_points(points) if time > EN_RISE]
    ready = ready_current.currents_ua(corner.folder, os.environ["SIGNOFF_PROCESS"], corner.vdd, corner.temp, points, EN_RISE,
                                      {"ready": (rises[osc_post.READY_EDGE + 1], rises[osc_post.READY_EDGE + 9])})
    figures["idd_ready_ua"] = ready["ready"][0]
    figures["idd_ua"] = sum(value for name, value in figures.items() if name.startswith("idd_"))
    oscmeas.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"supply: {error}")
