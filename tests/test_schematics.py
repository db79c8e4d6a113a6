"""Every leaf cell's xschem netlist is a whole subcircuit with the ports of its symbol."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = sorted((ROOT / "xschem").glob("*.sch"))


def symbol_ports(path):
    return re.findall(r"^B 5 [^{]*\{[^}]*\bname=([^\s}]+)", path.read_text(), re.MULTILINE)


def test_cells_found():
    assert SCHEMATICS, "no schematics under xschem/"


@pytest.mark.parametrize("schematic", SCHEMATICS, ids=[path.stem for path in SCHEMATICS])
def test_netlist(schematic):
    cell = schematic.stem
    symbol = schematic.with_suffix(".sym")
    netlist = ROOT / "build/xschem" / f"{cell}.spice"
    assert symbol.is_file(), f"{symbol} is missing"
    assert netlist.is_file(), f"{netlist} is missing: run make netlists"
    text = netlist.read_text()
    assert "IS MISSING" not in text

    # xschem comments out the top level's own .subckt and .ends lines, and their continuations
    header = re.search(rf"^\**\.subckt\s+{cell}\b(.*(?:\n\**\+.*)*)", text, re.MULTILINE | re.IGNORECASE)
    assert header, f"{netlist} holds no .subckt {cell}"
    ports = re.sub(r"\n\**\+", " ", header.group(1)).split()
    assert ports == symbol_ports(symbol)
    assert re.search(r"^\**\.ends\b", text[header.end():], re.MULTILINE | re.IGNORECASE), "no .ends"
    last = text.rstrip().splitlines()[-1].strip().lower()
    assert last in (".end", ".ends"), f"{netlist} is cut off"
