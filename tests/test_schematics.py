"""Every cell's xschem netlist holds exactly the devices of its source in cells/."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = sorted((ROOT / "cells").glob("*.cir"))


def devices(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, inside = {}, False
    for line in lines:
        words = re.sub(r"\s*;.*", "", line).split()
        if not words or words[0].startswith("*"):
            if words[:1] == ["**.subckt"]:
                inside = True
            if words[:1] == ["**.ends"] and inside:
                break
            continue
        if words[0].lower() == ".subckt":
            inside = True
            continue
        if words[0].lower() == ".ends":
            if inside:
                break
            continue
        if inside and words[0][0] in "XxCc":
            positional = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            found[words[0].upper()] = (positional, params)
    return found


@pytest.mark.parametrize("source", SOURCES, ids=[path.stem for path in SOURCES])
def test_netlist_matches_source(source):
    netlist = ROOT / "build/xschem" / f"{source.stem}.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make netlists"
    wanted = devices(source.read_text())
    got = devices(netlist.read_text())
    assert set(got) == set(wanted)
    for name, (nodes, params) in wanted.items():
        got_nodes, got_params = got[name]
        assert got_nodes == nodes, name
        for key, value in params.items():
            assert got_params.get(key) == value, f"{name} {key}"
