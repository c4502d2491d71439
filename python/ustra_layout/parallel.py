# ============================================================================
# parallel.py  Parallel fingers of an extraction merged into one instance
# ============================================================================

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

# Magic extracts every finger of a generator transistor as its own instance.
# With capacitance-only extraction the fingers of one device share all four
# nets, so they are exactly in parallel. Each set of equal fingers becomes one
# instance with m (the copies) and mult, the kit's count of fingers, which
# scales its mismatch as 1/sqrt(l*w*mult) like that of the separate fingers.
TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
SWAPPED    = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def finger(words):
    # name, nets, model and parameters of one transistor line, or None
    if not words or not words[0][:1].upper() == "X" or len(words) < 6 or not TRANSISTOR.match(words[5]):
        return None
    parameters = dict(word.split("=", 1) for word in words[6:])
    if "m" in parameters or "mult" in parameters:
        raise ValueError(f"{words[0]} is already multiplied")
    drain, gate, source, bulk = words[1:5]
    if source < drain:
        drain, source = source, drain
        parameters = {SWAPPED.get(key, key): value for key, value in parameters.items()}
    return (words[5], drain, gate, source, bulk, tuple(sorted(parameters.items())))


def merge(text):
    # every transistor set in the place of its first finger, the rest as read
    lines = logical_lines(text)
    counts, first = Counter(), {}
    for index, line in enumerate(lines):
        key = finger(line.split())
        if key is not None:
            counts[key] += 1
            first.setdefault(key, index)

    out, serial = [], 0
    for index, line in enumerate(lines):
        key = finger(line.split())
        if key is None:
            out.append(line)
            continue
        if first[key] != index:
            continue
        model, drain, gate, source, bulk, parameters = key
        words = [f"Xm{serial}", drain, gate, source, bulk, model, *(f"{name}={value}" for name, value in parameters)]
        if counts[key] > 1:
            words += [f"m={counts[key]}", f"mult={counts[key]}"]
        out.append(" ".join(words))
        serial += 1
    return "\n".join(out) + "\n", sum(counts.values()), len(counts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ustra_layout.parallel",
                                     description="Merge the parallel fingers of a flat extracted netlist.")
    parser.add_argument("netlist", help="flat netlist that signoff extract wrote")
    parser.add_argument("out", help="merged netlist")
    arguments = parser.parse_args(argv)
    try:
        text, fingers, instances = merge(Path(arguments.netlist).read_text())
    except (OSError, ValueError) as error:
        print(f"ustra_layout.parallel: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(f"* {arguments.out}: written by python3 -m ustra_layout.parallel from "
                                   f"{arguments.netlist}, {fingers} fingers in {instances} instances\n" + text)
    print(f"{arguments.out}: {fingers} fingers in {instances} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
