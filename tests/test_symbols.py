# ============================================================================
# test_symbols.py  xschem symbols against the subcircuit lines
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
CASE    = ROOT / "tests" / "cases" / "symbol" / "ustra_symbols.sch"
SYMBOLS = ["ustra", "ustra_core"]


def spice_lines(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subckt_ports(name):
    for line in spice_lines((ROOT / "spice" / f"{name}.spice").read_text()):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            return ports
    raise AssertionError(f"no .subckt {name} in spice/{name}.spice")


def symbol_text(name):
    return (ROOT / "xschem" / f"{name}.sym").read_text()


def symbol_attributes(text):
    block = re.search(r"^K \{(.*?)^\}", text, re.MULTILINE | re.DOTALL)
    assert block, "symbol has no K block"
    return block.group(1)


def format_pins(text):
    attributes = symbol_attributes(text)
    match = re.search(r'^format="((?:[^"\\]|\\.)*)"', attributes, re.MULTILINE)
    assert match, "symbol has no format attribute"
    return re.findall(r"@@(\w+)", match.group(1))


def box_pins(text):
    pins = []
    for line in text.splitlines():
        if line.startswith("B 5 "):
            name = re.search(r"\bname=(\S+?)[\s}]", line)
            assert name, f"pin without a name: {line}"
            pins.append(name.group(1))
    return pins


# ----------------------------------------------------------------------------
# Symbol files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", SYMBOLS)
def test_format_order(name):
    assert format_pins(symbol_text(name)) == subckt_ports(name)


@pytest.mark.parametrize("name", SYMBOLS)
def test_pin_boxes(name):
    # Box order is the pin numbering that @pinlist and the Verilog netlister use
    assert box_pins(symbol_text(name)) == subckt_ports(name)


@pytest.mark.parametrize("name", SYMBOLS)
def test_symbol_type(name):
    attributes = symbol_attributes(symbol_text(name))
    assert re.search(r"^type=subcircuit$", attributes, re.MULTILINE)


# ----------------------------------------------------------------------------
# Netlist from xschem
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"
    work = tmp_path_factory.mktemp("xschem")
    library = f"$XSCHEM_SHAREDIR/xschem_library/devices:{ROOT / 'xschem'}"

    # xschem creates .xschem under HOME, so HOME is pointed at the scratch
    # folder to keep the user's settings out of the run
    command = [xschem, "-q", "-x", "-r", "--no_rcload", "-n", "-s",
               "--tcl", f'set XSCHEM_LIBRARY_PATH "{library}"',
               "-o", str(work), "-N", "ustra_symbols.spice", str(CASE)]
    run = subprocess.run(command, cwd=work, env=dict(os.environ, HOME=str(work)),
                         stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr

    path = work / "ustra_symbols.spice"
    assert path.exists(), run.stdout + run.stderr
    return path.read_text()


@pytest.mark.parametrize("name", SYMBOLS)
def test_instance_nodes(netlist, name):
    instances = [line.split() for line in spice_lines(netlist)
                 if line[0].lower() == "x" and name in line.split()]
    assert len(instances) == 1, f"{len(instances)} instances of {name} in the netlist"
    words = instances[0]
    nodes = words[1:words.index(name)]
    assert nodes == [f"{name}_{port}" for port in subckt_ports(name)]


def test_lscale(netlist):
    words = next(line.split() for line in spice_lines(netlist) if line.split()[0] == "xustra")
    assert words[words.index("ustra") + 1:] == ["lscale=1"]


@pytest.mark.parametrize("name", SYMBOLS)
def test_no_empty_definition(netlist, name):
    # An empty .subckt written for the symbol would clash with the included deck
    definitions = [line for line in spice_lines(netlist)
                   if line.split()[:2] == [".subckt", name]]
    assert definitions == []
