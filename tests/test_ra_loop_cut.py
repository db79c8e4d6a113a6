"""The loop-gain bench runs on a copy of ra's top level with the OTA outputs brought out; it must stay that copy."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def devices(path, name):
    text = path.read_text()
    body = re.search(rf"(?ms)^\.subckt {name}\b[^\n]*\n(.*?)^\.ends", text)[1]
    lines = [re.sub(r"\s*;.*", "", line).split() for line in body.splitlines()]
    return {words[0]: words[1:] for words in lines if words and not words[0].startswith("*")}


def test_cut_copy_matches_ra():
    ra = devices(ROOT / "cells/ra.cir", "ra")
    cut = devices(ROOT / "benches/lib/ra_loop_cut.sp", "ra_cut")
    assert set(ra) == set(cut)
    for name, words in ra.items():
        if name == "Xota":
            opened = [{"resp": "otap", "resn": "otan"}.get(word, word) for word in words]
            assert cut[name] == opened
        else:
            assert cut[name] == words, name
