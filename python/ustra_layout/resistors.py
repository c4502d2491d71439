# ============================================================================
# resistors.py  Drawn long resistors of ustra_bias against the schematic
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "spice/ustra_bias.spice"
CELL      = "ustra_bias"
MODEL     = "sky130_fd_pr__res_high_po"
LONG_UM   = 20.0    # a resistor at least this long is drawn in units
TEST_A    = 1e-6    # forced through each resistor
SHUNT_OHM = 1e12    # from every node to ground, for the floating ends


@dataclass(frozen=True)
class Resistor:
    name:   str
    ends:   tuple
    body:   str
    model:  str
    length: float
    width:  str = ""    # only where the card gives it

    @property
    def settings(self):
        return f"w={self.width} l={self.length:g}" if self.width else f"l={self.length:g}"


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
# A SPICE card may run on over lines that begin with +. Only res_high_po
# cards are kept, in either form: the schematic's res_high_po with w and l,
# or the extraction's res_high_po_0p69 and the like with l alone.

def cards(text):
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def subcircuit(text, cell):
    inside, body = False, []
    for card in cards(text):
        words = card.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            return body
        elif inside:
            body.append(card)
    raise ValueError(f"no subcircuit {cell} in the netlist")


def resistors(text, cell=CELL):
    found = []
    for card in subcircuit(text, cell):
        words = card.split()
        if len(words) < 5 or not words[0].lower().startswith("x"):
            continue
        model = words[4]
        if model != MODEL and not re.fullmatch(MODEL + r"_\d+p\d+", model):
            continue
        settings = dict(word.split("=", 1) for word in words[5:] if "=" in word)
        if "l" not in settings:
            raise ValueError(f"{words[0]} has no length")
        found.append(Resistor(words[0], (words[1], words[2]), words[3], model, float(settings["l"]),
                              settings.get("w", "")))
    return found


def long_resistors(text, cell=CELL, limit=LONG_UM):
    return [part for part in resistors(text, cell) if part.length >= limit]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# Both resistor networks go into one deck, the schematic's with its nets
# renamed. Each operating point drives one long resistor of each network
# between its two ends, so every other path between them counts alike.

def card(part, prefix):
    nets = " ".join(prefix + net for net in (*part.ends, part.body))
    return f"x{prefix}{part.name} {nets} {part.model} {part.settings}"


def compose(header, drawn, schematic, long_parts):
    lines = ["* drawn and schematic long resistors of ustra_bias", f".include {header}",
             f".option rshunt={SHUNT_OHM:g}"]
    lines += [card(part, "d_") for part in drawn]
    lines += [card(part, "s_") for part in schematic]
    for number, part in enumerate(long_parts):
        first, second = part.ends
        lines.append(f"id{number} d_{second} d_{first} dc 0")
        lines.append(f"is{number} s_{second} s_{first} dc 0")
    lines += [".control", "set num_threads=1"]
    for number, part in enumerate(long_parts):
        first, second = part.ends
        if number:
            lines += [f"alter id{number - 1} dc = 0", f"alter is{number - 1} dc = 0"]
        lines += [f"alter id{number} dc = {TEST_A:g}", f"alter is{number} dc = {TEST_A:g}", "op",
                  f"let drawn{number} = (v(d_{first}) - v(d_{second}))/{TEST_A:g}",
                  f"let schematic{number} = (v(s_{first}) - v(s_{second}))/{TEST_A:g}",
                  f"print drawn{number} schematic{number}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_values(log, count):
    values = {}
    for name, value in re.findall(r"^(drawn\d+|schematic\d+)\s*=\s*(\S+)", log, re.MULTILINE):
        values[name] = float(value)
    missing = [name for number in range(count) for name in (f"drawn{number}", f"schematic{number}")
               if name not in values]
    if missing:
        raise RuntimeError(f"ngspice printed no {', '.join(missing)}")
    return [(values[f"drawn{number}"], values[f"schematic{number}"]) for number in range(count)]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"ustra_layout.resistors: error: {name} is not set; run this as a signoff command bench")
    return value


def measure(header, netlist, work, schematic=SCHEMATIC):
    drawn = resistors(Path(netlist).read_text())
    schematic_parts = resistors(Path(schematic).read_text())
    long_parts = long_resistors(Path(schematic).read_text())
    nets = {net for part in drawn for net in part.ends}
    for part in long_parts:
        absent = [net for net in part.ends if net not in nets]
        if absent:
            raise ValueError(f"{part.name} ends on {', '.join(absent)}, which no drawn resistor reaches")
    deck = Path(work) / "bias_resistors.sp"
    deck.write_text(compose(header, drawn, schematic_parts, long_parts))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    (Path(work) / "bias_resistors.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck} with status {run.returncode}, see bias_resistors.log")
    return [(part, *pair) for part, pair in zip(long_parts, read_values(run.stdout, len(long_parts)))]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ustra_layout.resistors",
                                     description="Each long resistor of ustra_bias as drawn and in the schematic.")
    parser.parse_args(argv)
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    work = environment("SIGNOFF_DIR")
    try:
        results = measure(header, netlist, work)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"ustra_layout.resistors: error: {error}", file=sys.stderr)
        return 1
    worst = 0.0
    for part, drawn, schematic in results:
        error = 100.0 * (drawn / schematic - 1.0)
        worst = max(worst, abs(error))
        name = part.name.lower().removeprefix("xr")
        print(f"{name}_kohm = {drawn / 1e3:.6g}")
        print(f"{name}_schematic_kohm = {schematic / 1e3:.6g}")
    print(f"error_pct = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
