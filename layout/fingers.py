#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fingers.py    merge extracted transistor fingers into devices
# ----------------------------------------------------------------------------
"""Writes build/extracted/CELL.merged.spice from Magic's flat netlist.

Magic gives every gate finger its own transistor, and ngspice then runs the
whole circuit about 30 times slower than with one multi-finger device. Fingers
that share all four nets, the model, L and the finger width are joined into
one device with their total W, nf and junction areas and perimeters, which is
the form the kit's models take for a drawn multi-finger device. Every
capacitor, resistor and other element is copied as it is.

    python3 layout/fingers.py build/extracted/lcvco_core.spice [...]
"""

import collections
import pathlib
import re
import sys

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
JUNCTIONS = ("ad", "as", "pd", "ps")


class FingerError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise FingerError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def suffix(text):
    match = NUMBER.match(text)
    return (match.group(2) or "") if match else ""


def written(number, unit):
    return f"{number / SUFFIXES.get(unit.lower(), 1.0):.6g}{unit}"


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

def transistor(line):
    """(name, nets, model, parameters) of a MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "Xx" or "fet" not in words[5].lower():
        return None
    parameters = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals:
            raise FingerError(f"unparsed transistor parameter '{word}' in: {line}")
        parameters[key.lower()] = text
    if "w" not in parameters or "l" not in parameters:
        raise FingerError(f"transistor without w and l: {line}")
    return words[0], words[1:5], words[5], parameters


def merge(fingers):
    """One device line for fingers that are in parallel."""
    name, nets, model, first = fingers[0]
    drain, gate, source, body = nets
    totals = collections.Counter()
    count = 0
    for _, (finger_drain, *_), _, parameters in fingers:
        copies = value(parameters.get("m", "1")) * value(parameters.get("mult", "1"))
        count += int(round(value(parameters.get("nf", "1")) * copies))
        totals["w"] += value(parameters["w"]) * copies
        # a finger drawn the other way round has its drain on our source
        flipped = finger_drain != drain
        for key in JUNCTIONS:
            if key in parameters:
                other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if flipped else key
                totals[other] += value(parameters[key]) * copies

    kept = {key: text for key, text in first.items() if key not in (*JUNCTIONS, "w", "nf", "m", "mult")}
    kept["w"] = written(totals["w"], suffix(first["w"]))
    kept["nf"] = str(count)
    for key in JUNCTIONS:
        if key in first:
            kept[key] = written(totals[key], suffix(first[key]))
    text = " ".join(f"{key}={text}" for key, text in kept.items())
    return f"{name} {drain} {gate} {source} {body} {model} {text}"


def merged(text):
    groups = collections.OrderedDict()
    lines = []
    for line in joined_lines(text):
        found = transistor(line)
        if not found:
            lines.append(line)
            continue
        name, (drain, gate, source, body), model, parameters = found
        finger = value(parameters["w"]) / value(parameters.get("nf", "1"))
        others = tuple(sorted((key, text) for key, text in parameters.items()
                              if key not in (*JUNCTIONS, "w", "nf", "m", "mult")))
        key = (model.lower(), gate, body, frozenset((drain, source)), round(finger * 1e9), others)
        if key not in groups:
            groups[key] = []
            lines.append(key)
        groups[key].append(found)
    return [merge(groups[line]) if isinstance(line, tuple) else line for line in lines], len(groups)


def main(paths):
    if not paths:
        raise FingerError("no netlist given")
    for path in map(pathlib.Path, paths):
        if not path.is_file():
            raise FingerError(f"no extracted netlist {path}")
        source = path.read_text()
        lines, devices = merged(source)
        fingers = sum(1 for line in joined_lines(source) if transistor(line))
        target = path.with_name(path.stem + ".merged.spice")
        target.write_text(f"* Written by layout/fingers.py from {path.name}: {fingers} fingers as {devices} devices\n"
                          + "\n".join(lines) + "\n")
        print(f"{target}: {fingers} fingers as {devices} devices")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FingerError as error:
        print(f"fingers: {error}", file=sys.stderr)
        sys.exit(1)
