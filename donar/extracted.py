# =============================================================================
# extracted.py  drawn core netlist with its fingers merged
# =============================================================================

"""Magic extracts every finger of a drawn transistor as a device of its own, which makes the
drawn core four to five times the schematic's device count and the benches as much slower.
Fingers in parallel (same model, length and nets, source and drain either way round) are one
device with the summed width, nf the finger count and the summed junction areas and perimeters,
which is the form the schematic gives. Shorted dummies, with every terminal on one net, are left
out, as the sign-off's match leaves them out. Resistor segments and wiring capacitors stay as
extracted.

    python3 -m donar.extracted MAGIC.spice MERGED.spice
"""

import re
import sys
from pathlib import Path

SUMMED = ("w", "ad", "as", "pd", "ps")


class ExtractedError(RuntimeError):
    pass


def number(text):
    """A SPICE number with an optional scale letter (1.09984k)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)", text.lower())
    scales = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    if not match or match.group(2) not in scales:
        raise ExtractedError(f"not a number: {text}")
    return float(match.group(1)) * scales[match.group(2)]


def transistor(words):
    """Nets, model and parameters of a four-terminal kit transistor line, or None for another line."""
    if len(words) < 6 or not words[5].startswith("sky130_fd_pr__") or "fet" not in words[5]:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise ExtractedError(f"{words[0]}: parameter without a value: {word}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = number(value)
    for key in SUMMED + ("l",):
        if key not in parameters:
            raise ExtractedError(f"{words[0]}: no {key}")
    return words[1:5], words[5], parameters


def merge(text, cell="donar_osc"):
    """The cell's subcircuit from Magic with parallel fingers merged and shorted dummies dropped."""
    lines = text.replace("\n+", " ").splitlines()
    starts = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.I)]
    if len(starts) != 1:
        raise ExtractedError(f"{len(starts)} subcircuits named {cell}, one expected")
    start = starts[0]
    end = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise ExtractedError(f"{cell} has no .ends")

    groups = {}
    order = []
    others = []
    dropped = 0
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0][0].lower() not in "xc":
            raise ExtractedError(f"unexpected line in {cell}: {line}")
        device = transistor(words) if words[0][0].lower() == "x" else None
        if device is None:
            others.append(line)
            continue
        (drain, gate, source, body), model, parameters = device
        if len({drain, gate, source, body}) == 1:
            dropped += 1
            continue
        key = (model, gate, body, frozenset((drain, source)), round(parameters["l"], 6))
        if key not in groups:
            groups[key] = {"name": words[0], "nets": (drain, gate, source, body), "nf": 0,
                           **{name: 0.0 for name in SUMMED}}
            order.append(key)
        group = groups[key]
        group["nf"] += 1
        for name in SUMMED:
            group[name] += parameters[name]

    merged = []
    for key in order:
        group = groups[key]
        model, length = key[0], key[4]
        values = " ".join(f"{name}={group[name]:.6g}" for name in SUMMED)
        merged.append(f"{group['name']} {' '.join(group['nets'])} {model} {values} "
                      f"l={length:.6g} nf={group['nf']}")
    header = (f"* {cell}: Magic's extraction with {sum(groups[k]['nf'] for k in order)} fingers merged "
              f"into {len(order)} transistors and {dropped} shorted dummies left out, "
              "written by donar/extracted.py")
    return "\n".join([header, lines[start], *merged, *others, lines[end], ""])


def main(arguments):
    if len(arguments) != 2:
        raise ExtractedError("usage: python3 -m donar.extracted MAGIC.spice MERGED.spice")
    source, target = (Path(argument) for argument in arguments)
    Path(target).write_text(merge(source.read_text()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ExtractedError, OSError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        sys.exit(1)
