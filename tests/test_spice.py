import shutil

import pytest

from viepipe import model, spice

HEADER = """.lib /kit/cornerMOSlv.lib mos_ss
.option seed=1 method=gear reltol=1e-4
.temp 105
.param vdd=1.08
.param vcm=0.6
"""


def test_trim_condition_replaces_temperature_and_supply():
    text = spice.at_condition(HEADER, 27.0, 1.2)
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text
    assert "105" not in text and "1.08" not in text
    assert spice.at_condition(HEADER) == HEADER


def test_header_without_temperature_fails():
    with pytest.raises(spice.SpiceError):
        spice.at_condition(HEADER.replace(".temp 105\n", ""), 27.0, 1.2)


def test_body_drops_cells_and_fixes_paths(tmp_path):
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib/load.sp").write_text("* load\n")
    bench = tmp_path / "bench.sp"
    bench.write_text("* title\n.include ../build/xschem/ra.spice\n.include lib/load.sp\nr1 a 0 1k\n.end\n")
    body = spice.bench_body(bench)
    assert "xschem" not in body and "title" not in body and ".end" not in body.split()
    assert f'.include "{tmp_path / "lib/load.sp"}"' in body
    bench.write_text("* title\n.include lib/none.sp\n")
    with pytest.raises(spice.SpiceError):
        spice.bench_body(bench)


def test_values_take_the_last_number():
    assert spice.values("a = 1\nb = 2.5e-3\na = 3\nc = x\n") == {"a": 3.0, "b": 2.5e-3}


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="no ngspice")
def test_failed_run_raises(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run("* broken\nr1 a 0 {undefined_value}\n.op\n.end\n", tmp_path, "broken", minutes=1)
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
    assert spice.values(spice.run(deck, tmp_path, "divider", minutes=1))["half"] == pytest.approx(0.5)


# ra_noise deck

NOISE_DECK = spice.ROOT / "benches/ra_noise.sp"


def deck_lines(path):
    return [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]


def test_noise_deck_starts_at_the_first_bin_of_the_record():
    limits = [line for line in deck_lines(NOISE_DECK) if line[:2] == [".param", "noise_fmin"]]
    assert len(limits) == 1 and limits[0][2] == "="
    assert float(limits[0][3]) == model.SAMPLE_RATE / model.RECORD
    analyses = [line for line in deck_lines(NOISE_DECK) if line[0].lower() == ".noise"]
    assert len(analyses) == 1 and analyses[0][5:7] == ["{noise_fmin}", "1g"]
    assert [".option", "sparse"] in deck_lines(NOISE_DECK)


def test_noise_deck_has_no_capacitor_on_a_source():
    sources = {"vcm", "vrefp", "vrefn", "feedp", "feedn", "0"}
    plates = [line for line in deck_lines(NOISE_DECK) if line[0].lower().startswith("x") and "cap_cmim" in line]
    assert len(plates) == 6
    assert all(not sources & {line[1].lower(), line[2].lower()} for line in plates)
