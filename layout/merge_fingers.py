#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)", re.I)
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SUFFIXES = [(1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"), (1e-18, "a")]
SUMMED = ("w", "ng", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class Garbled(Exception):
    pass


def number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise Garbled(f"{where}: {text!r} is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def spice(value):
    if value == 0:
        return "0"
    for scale, suffix in SUFFIXES:
        if abs(value) >= scale * 0.9995:
            return f"{value / scale:.6g}{suffix}"
    return f"{value:.6g}"


def statements(lines):
    """(first line number, text joined over its continuations, the lines as written)."""
    found = []
    for index, line in enumerate(lines, 1):
        if line.startswith("+"):
            if not found or found[-1][1].lstrip().startswith("*") or not found[-1][1].strip():
                raise Garbled(f"line {index}: a continuation with no statement before it")
            first, text, written = found[-1]
            found[-1] = (first, f"{text} {line[1:].strip()}", [*written, line])
        else:
            found.append((index, line, [line]))
    return found


class Device:
    def __init__(self, tokens, where):
        self.name, self.drain, self.gate, self.source, self.bulk, self.model = tokens[:6]
        self.parameters = {}
        for token in tokens[6:]:
            key, equals, value = token.partition("=")
            if not equals or not key or not value:
                raise Garbled(f"{where}: {token!r} is no name=value")
            self.parameters[key.lower()] = value
        for key in ("w", "l"):
            if key not in self.parameters:
                raise Garbled(f"{where}: {self.name} has no {key}")
        self.values = {key: number(value, where) for key, value in self.parameters.items() if NUMBER.fullmatch(value)}
        for key in (*SUMMED, "l", "m"):
            if key in self.parameters and key not in self.values:
                raise Garbled(f"{where}: {self.name} has {key}={self.parameters[key]}")
        ng = self.values.get("ng", 1.0)
        if ng < 1 or ng != int(ng) or self.values["w"] <= 0:
            raise Garbled(f"{where}: {self.name} has w={self.parameters['w']} and ng={self.parameters.get('ng', 1)}")

    def key(self, copies=False):
        # The kit computes all four junctions from w and ng where as is 0, so such fingers merge only
        # among themselves. Fingers of another width would change the narrow-width effect.
        others = tuple(sorted((key, self.values.get(key, value)) for key, value in self.parameters.items() if key not in SUMMED))
        finger = self.values["w"] / self.values.get("ng", 1.0)
        shape = (f"{self.values['w']:.6g}", self.values.get("ng", 1.0)) if copies else ()
        return (self.model.lower(), self.gate, self.bulk, frozenset((self.drain, self.source)),
                self.values.get("as", 0) > 1e-50, f"{finger:.6g}", shape, others)

    def junctions(self, drain, source):
        values = {key: self.values.get(key, 0.0) for key in SWAPPED}
        if (self.drain, self.source) == (source, drain) and drain != source:
            values = {SWAPPED[key]: value for key, value in values.items()}
        return values


def merged(fingers, copies=False):
    first = fingers[0]
    totals = {}
    for finger in fingers:
        for key, value in finger.junctions(first.drain, first.source).items():
            totals[key] = totals.get(key, 0.0) + value
    if copies:
        totals = {key: value / len(fingers) for key, value in totals.items()}
    else:
        totals |= {"w": sum(finger.values["w"] for finger in fingers), "ng": sum(finger.values.get("ng", 1.0) for finger in fingers)}

    words = [first.name, first.drain, first.gate, first.source, first.bulk, first.model]
    for key, value in first.parameters.items():
        if key in totals:
            value = f"{totals[key]:.6g}" if key == "ng" else spice(totals[key])
        elif key == "m" and copies:
            value = f"{first.values['m'] * len(fingers):.6g}"
        words.append(f"{key}={value}")
    if copies and "m" not in first.parameters:
        words.append(f"m={len(fingers)}")
    if not copies and "ng" not in first.parameters:
        words.append(f"ng={totals['ng']:.6g}")
    return " ".join(words)


def merge(text, copies=False):
    """The netlist with parallel fingers merged, and the MOS count before and after."""
    lines = text.split("\n")
    found = statements(lines)
    devices, groups = {}, {}
    for first, statement, _ in found:
        tokens = statement.split()
        where = f"line {first}"
        if not tokens or tokens[0].startswith(("*", ".")):
            continue
        if not tokens[0][0].isalpha():
            raise Garbled(f"{where}: {statement.strip()!r} is no element")
        positional = next((at for at, token in enumerate(tokens) if "=" in token), len(tokens))
        if any("=" not in token for token in tokens[positional:]) or positional < 3:
            raise Garbled(f"{where}: {statement.strip()!r} is no element")
        if tokens[0][0] in "Xx" and MOS.fullmatch(tokens[positional - 1]):
            if positional != 6:
                raise Garbled(f"{where}: {tokens[0]} has {positional - 2} nets, not 4")
            device = Device(tokens, where)
            devices[first] = device
            groups.setdefault(device.key(copies), []).append(first)

    written, dropped = {}, set()
    for members in groups.values():
        if len(members) > 1:
            written[members[0]] = merged([devices[member] for member in members], copies)
            dropped.update(members[1:])

    out = []
    for first, _, original in found:
        if first in written:
            out.append(written[first])
        elif first not in dropped:
            out.extend(original)
    return "\n".join(out), len(devices), len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted netlist's MOS devices.")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("--copies", action="store_true", help="one finger with m copies, in place of w and ng summed")
    settings = parser.parse_args(argv)
    try:
        text, before, after = merge(settings.source.read_text(), settings.copies)
    except (OSError, UnicodeDecodeError) as error:
        print(f"merge_fingers: cannot read {settings.source}: {error}", file=sys.stderr)
        return 1
    except Garbled as error:
        print(f"merge_fingers: {settings.source}, {error}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"merge_fingers: {settings.source} holds no MOS device", file=sys.stderr)
        return 1

    # Written under another name first, so a failed run leaves no target for make to trust
    settings.target.parent.mkdir(parents=True, exist_ok=True)
    partial = settings.target.with_name(settings.target.name + ".partial")
    partial.write_text(text)
    partial.replace(settings.target)
    print(f"{settings.source.stem}: {before} MOS instances, {after} after merging parallel fingers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
