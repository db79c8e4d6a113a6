import threading
import tomllib

from scipy import constants

import numpy as np
import pytest

from viepipe import linearity, model, model_bench, words

UNIT = model.UNIT


class ReferenceLogic:
    """Real-number stand-in for the Verilator harness: the same patterns in blocks of eight and exact correlations."""

    @staticmethod
    def sequence(count):
        rng = np.random.default_rng(3)
        return np.concatenate([rng.permutation(8) for _ in range(count // 8)])

    def calibrate(self, residues):
        bits = words.pattern_bits(self.sequence(len(residues)))
        residues = np.asarray(residues, dtype=float)
        cubic = -np.mean(residues * np.prod(bits, axis=1)) / 6
        gain = -np.mean(residues * bits.sum(axis=1)) / 3 - 7 * cubic
        return words.alpha1_word(gain), words.alpha3_word(cubic)

    @staticmethod
    def convert(flash, residues, alpha1, alpha3):
        return words.output_code(flash, residues, alpha1, alpha3)


def stage_capacitances(parasitic=0.35e-12):
    return model.Capacitances(sampling=3e-12, sampling_area=2000.0, unit=3e-12 / 32, unit_area=62.5,
                              feedback=0.75e-12, parasitic=parasitic, stage2=0.75e-12)


def ideal_stage(coefficients=(0, 4, 0, 0, 0, 0), **options):
    parameters = model.Parameters(stage_capacitances(), model.Transfer(np.array(coefficients, dtype=float)), 0.0, 27.0)
    settings = dict(mismatch=False, offsets=False, noise=False) | options
    return model.Stage(parameters, **settings)


# fifth-order bias

@pytest.mark.parametrize("sign", [1, -1])
def test_fifth_order_bias_follows_the_closed_form(sign):
    gain, a5_rel = 4.0, sign * 20.0
    transfer = model.Transfer(np.array([0, gain, 0, 0, 0, gain * a5_rel]))
    expected = 20.5 * a5_rel * UNIT**5 / words.LSB10
    assert model.fifth_order_bias_lsb(transfer) == pytest.approx(expected, rel=0.01)
    assert np.sign(model.fifth_order_bias_lsb(transfer)) == sign


def test_cubic_residue_has_no_fifth_order_bias():
    transfer = model.Transfer(np.array([0.01, 4.0, 0.3, -25.0, 0, 0]))
    assert abs(model.fifth_order_bias_lsb(transfer)) < 1e-9


# estimator

def test_linear_residue_gives_no_cubic_word():
    stage = ideal_stage((0.002, 3.96, 0, 0, 0, 0))
    assert model.exact_estimate(stage.calibration_levels())[1] == pytest.approx(0, abs=1e-9)
    alpha1, alpha3 = model.calibrate(stage, ReferenceLogic())
    assert alpha3 == 0
    assert abs(alpha1 - words.alpha1_word(3.96 / 4 * words.UNIT_STEPS)) <= 1


def test_exact_estimate_recovers_gain_and_cubic():
    gain, cubic = 3.97, -40.0
    stage = ideal_stage((0, gain, 0, cubic, 0, 0))
    found = model.exact_estimate(stage.calibration_levels())
    assert found[0] == pytest.approx(gain * UNIT / words.RESIDUE_LSB, rel=1e-12)
    assert found[1] == pytest.approx(cubic * UNIT**3 / words.RESIDUE_LSB, rel=1e-12)


def test_calibration_with_noise_stays_near_the_exact_words():
    stage = ideal_stage((0, 3.97, 0, -40.0, 0, 0), noise=True)
    stage.noise = 150e-6
    gain, cubic = model.exact_estimate(stage.calibration_levels())
    alpha1, alpha3 = model.calibrate(stage, ReferenceLogic())
    assert words.edge_error_lsb(alpha1, alpha3, gain, cubic) < 0.05


# SNDR

def test_seeds_draw_their_own_stage_and_repeat():
    parameters = ideal_stage((0, 3.97, 0, -40.0, 0, 0)).parameters
    parameters.amplifier_noise = 300e-6
    words_pair = model.calibrate(model.Stage(parameters, seed=1), ReferenceLogic())
    first = model.sndr_over_seeds(parameters, ReferenceLogic(), *words_pair, [101, 103, 105])
    again = model.sndr_over_seeds(parameters, ReferenceLogic(), *words_pair, [101, 103, 105])
    assert first.shape == (3,) and np.array_equal(first, again)
    assert len(set(first)) == 3
    assert first[0] == model.sndr(model.Stage(parameters, seed=101), ReferenceLogic(), *words_pair)


def test_seed_spread_centres_on_the_noise_floor():
    parameters = ideal_stage().parameters
    parameters.amplifier_noise = 1e-3
    spread = model.sndr_over_seeds(parameters, ReferenceLogic(), *model.untrimmed_words(), range(101, 109, 2))
    signal = model.SNDR_AMPLITUDE**2 / 2
    expected = 10 * np.log10(signal / (parameters.input_noise()**2 + words.LSB10**2 / 12))
    assert spread.mean() == pytest.approx(expected, abs=0.2)
    assert 0 < spread.std() < 0.2


def test_spread_seeds_keep_their_draws_apart():
    seeds = list(model_bench.SPREAD_SEEDS)
    assert len(seeds) == 20 and model_bench.MODEL_SEED not in seeds
    drawn = seeds + [seed + 1 for seed in seeds] + [model_bench.MODEL_SEED, model_bench.MODEL_SEED + 1]
    assert len(set(drawn)) == len(drawn)


def test_ideal_stage_gives_ten_bit_quantisation():
    stage = ideal_stage()
    expected = 6.02 * 10 + 1.76 + 20 * np.log10(model.SNDR_AMPLITUDE / model.FULL_SCALE)
    assert model.sndr(stage, ReferenceLogic(), *model.untrimmed_words()) == pytest.approx(expected, abs=0.2)


def test_trim_recovers_a_gain_error():
    stage = ideal_stage((0, 3.8, 0, 0, 0, 0))
    untrimmed = model.sndr(stage, ReferenceLogic(), *model.untrimmed_words())
    trimmed = model.sndr(stage, ReferenceLogic(), *model.calibrate(stage, ReferenceLogic()))
    assert untrimmed < 50 < 60.5 < trimmed


def test_sndr_of_a_short_record_fails():
    with pytest.raises(model.ModelError):
        model.sndr_db(np.zeros(100))


# sampling noise

def test_ktc_against_hand_value():
    # 2 k (378.15 K) (1/3p + 7.1p/9e-24) = 1.1718e-8 V^2
    assert model.ktc_variance(stage_capacitances(), 105.0) == pytest.approx(1.1718e-8, rel=1e-3)
    assert model.ktc_variance(stage_capacitances(), 27.0) < model.ktc_variance(stage_capacitances(), 105.0)


def test_stage2_ktc_against_hand_value():
    # k (378.15 K) / 0.75 pF = (83.4 uV)^2 on each capacitor, single-ended; the difference of the two
    # independent samples is 118.0 uV, and 29.5 uV at the input through a residue gain of 4.
    kelvin = 378.15
    single = np.sqrt(constants.k * kelvin / 0.75e-12)
    assert single == pytest.approx(83.4e-6, rel=1e-3)
    variance = model.stage2_ktc_variance(stage_capacitances(), 105.0, 4.0)
    assert np.sqrt(variance) == pytest.approx(29.5e-6, rel=2e-3)
    assert variance == pytest.approx(2 * single**2 / 16, rel=1e-9)


def test_stage2_ktc_follows_gain_and_capacitor():
    caps = stage_capacitances()
    at_four = model.stage2_ktc_variance(caps, 105.0, 4.0)
    assert model.stage2_ktc_variance(caps, 105.0, 2.0) == pytest.approx(4 * at_four, rel=1e-12)
    caps.stage2 = 1.5e-12
    assert model.stage2_ktc_variance(caps, 105.0, 4.0) == pytest.approx(at_four / 2, rel=1e-12)
    for gain in (0.0, -4.0, float("nan")):
        with pytest.raises(model.ModelError):
            model.stage2_ktc_variance(caps, 105.0, gain)


def test_input_noise_adds_stage2_and_amplifier():
    parameters = model.Parameters(stage_capacitances(), model.Transfer(np.array([0, 4.0, 0, 0, 0, 0])), 90e-6, 105.0)
    assert parameters.stage2_noise() == pytest.approx(29.5e-6, rel=2e-3)
    expected = model.ktc_variance(parameters.capacitances, 105.0) + parameters.stage2_noise()**2 + (90e-6)**2
    assert parameters.input_noise() == pytest.approx(np.sqrt(expected), rel=1e-12)
    assert model.Stage(parameters).noise == parameters.input_noise()
    parameters.transfer = model.Transfer(np.array([0, 2.0, 0, 0, 0, 0]))
    assert parameters.stage2_noise() == pytest.approx(59.0e-6, rel=2e-3)


# netlist

NETLIST = """* cells
.subckt sample_caps vdd vss botp botn topp topn vcm phicm phicmb
XCSP topp botp cap_cmim w=44.7u l=44.7u m=1
XCSN topn botn cap_cmim w=44.7u l=44.7u m=1
CWBP botp vss 200f m=1
CWTP topp vss 20f m=1
.ends sample_caps
.subckt ra vdd vss vcm sump sumn otap otan resp resn phi1 phi1b phi1e phi1eb phi2 phi2b
X129 resp sump cap_cmim l=22.3u w=22.3u
X115 resn sumn cap_cmim l=22.3u w=22.3u
Cw14 cmc sump 1.2994e-16
Cw15 cmc sumn 1e-16
.ends ra
.subckt inv_1 vdd vss a y
C1 y vss 1f
.ends inv_1
.subckt dac_unit vdd vss top vrefp vrefn vcm hi lo
XCU top plate cap_cmim w=7.85u
+ l=7.85u m=1
CW1 plate vss 6f m=1
CW2 top vss 2f m=1
.ends dac_unit
"""


STAGE2 = """* stage-2 stand-in
.subckt stage2_load vdd vss vcm inp inn phi1 phi1b phi2 phi2b
xmsnp inp phi2 sp vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcsp sp vss cap_cmim w=22.3u l=22.3u m=1
xcsn sn vss cap_cmim w=22.3u l=22.3u m=1
xmrnp sp phi1 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""
STAGE2_FARADS = 1.5e-15 * 22.3**2 + 40e-18 * 4 * 22.3


def test_netlist_capacitances():
    caps = model.read_capacitances(NETLIST, STAGE2)
    assert caps.sampling == pytest.approx(1.5e-15 * 44.7**2)
    assert caps.sampling_area == pytest.approx(44.7**2)
    assert caps.unit == pytest.approx(1.5e-15 * 7.85**2)
    assert caps.feedback == pytest.approx(1.5e-15 * 22.3**2)
    assert caps.parasitic == pytest.approx(20e-15 + 32 * 2e-15 + 0.12994e-15 + 300e-15)
    assert caps.stage2 == pytest.approx(STAGE2_FARADS)


def test_stage2_capacitor_of_the_bench_load():
    assert model.read_stage2(model_bench.STAGE2_LOAD.read_text()) == pytest.approx(0.7495e-12, rel=1e-3)


@pytest.mark.parametrize("change", [
    ("xcsn sn vss cap_cmim w=22.3u l=22.3u m=1\n", ""),
    ("xcsn sn vss cap_cmim w=22.3u l=22.3u", "xcsn sn vss cap_cmim w=22.3u l=44.6u"),
    ("xcsp sp vss cap_cmim w=22.3u l=22.3u", "xcsp sp vss cap_cmim w=22.3u"),
    (".subckt stage2_load", ".subckt stage2_stub"),
])
def test_garbled_stage2_load_fails(change):
    with pytest.raises(model.ModelError):
        model.read_stage2(STAGE2.replace(*change))


@pytest.mark.parametrize("cell", ["dac_unit", "ra", "sample_caps"])
def test_netlist_without_a_cell_fails(cell):
    start = NETLIST.index(f".subckt {cell} ")
    end = NETLIST.index(f".ends {cell}") + len(f".ends {cell}")
    with pytest.raises(model.ModelError):
        model.read_capacitances(NETLIST[:start] + NETLIST[end:], STAGE2)


def test_cap_without_size_fails():
    with pytest.raises(model.ModelError):
        model.read_capacitances(NETLIST.replace("w=44.7u l=44.7u", "w=44.7u"), STAGE2)


def test_spice_numbers():
    assert model.spice_number("200f") == pytest.approx(2e-13)
    assert model.spice_number("1.2994e-16") == pytest.approx(1.2994e-16)
    assert model.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(model.ModelError):
        model.spice_number("abc")


# DAC

def test_dac_levels_without_mismatch():
    dac = model.Dac()
    for flash in range(9):
        assert dac.volts(np.array([flash]))[0] == pytest.approx((4 * flash - 16) * UNIT)


def test_sequences_move_the_right_units():
    dac = model.Dac()
    for pattern in range(8):
        bits = words.pattern_bits(pattern)
        assert dac.volts(np.array([4]), bits[None])[0] == pytest.approx(bits.sum() * UNIT)
    rise = dac.signs(np.array([4]), np.array([[1, 1, 1]]))[0]
    fall = dac.signs(np.array([4]), np.array([[-1, -1, -1]]))[0]
    assert list(np.flatnonzero(rise != dac.signs(np.array([4]))[0])) == [16, 17, 18]
    assert list(np.flatnonzero(fall != dac.signs(np.array([4]))[0])) == [12, 13, 14]


def test_a_unit_mismatch_moves_only_its_patterns():
    sizes = np.ones(32)
    sizes[17] = 1.01
    dac = model.Dac(sizes)
    sequences = words.pattern_bits(np.arange(8))
    moved = dac.volts(np.full(8, 4), sequences) - model.Dac().volts(np.full(8, 4), sequences)
    assert np.allclose(moved, np.where(sequences[:, 1] > 0, 0.01, -0.01) * model.DELTA / 8)


def test_wrong_sampling_capacitor_shows():
    stage = ideal_stage()
    stage.sampling_gain = 0.25
    assert model.sndr(stage, ReferenceLogic(), *model.untrimmed_words()) < 30


# back end

def test_back_end_resolves_and_clips():
    backend = model.BackEnd()
    out = np.array([0.0, 0.1, -0.3, 0.59, 0.7, -0.7])
    assert list(backend.residue(out)) == list(words.residue_word(np.array([0.0, 0.1, -0.3, 0.59, 0.6, -0.6])))


# bench inputs

NOISE_PRINTOUT = {"rppd_noise_ratio": 1.0, "noise_gain": 3.991, "noise_fmin_hz": 488.2812, "noise_uv": 137.0}


def test_noise_printout_is_read_and_checked():
    assert model_bench.read_noise(NOISE_PRINTOUT, "run") == pytest.approx(137.0e-6)
    for name in NOISE_PRINTOUT:
        with pytest.raises(model_bench.BenchError):
            model_bench.read_noise({key: value for key, value in NOISE_PRINTOUT.items() if key != name}, "run")
    for name, value in (("rppd_noise_ratio", 0.5), ("noise_gain", 2.0), ("noise_gain", 8.0), ("noise_fmin_hz", 1000.0),
                        ("noise_fmin_hz", 244.14), ("noise_uv", float("nan")), ("noise_uv", 0.0), ("noise_uv", -137.0)):
        with pytest.raises(model_bench.BenchError):
            model_bench.read_noise(NOISE_PRINTOUT | {name: value}, "run")


def fake_corner(celsius, vdd):
    return model_bench.Corner("c", "ff", celsius, vdd, "", None, None)


def fake_runs(monkeypatch, rppd_at_trim):
    """Stand-ins for the three simulations that log their order and fail off the main thread."""
    log = []

    def simulate(name, result):
        assert threading.current_thread() is threading.main_thread(), f"{name} ran beside another simulation"
        log.append(name)
        return result

    def transfer(corner, label, celsius=None, vdd=None):
        at_trim = celsius is not None
        return model_bench.TransferRun(None, None, celsius if at_trim else corner.celsius, vdd if at_trim else corner.vdd,
                                       rppd_at_trim if at_trim else 1000.0, None)

    monkeypatch.setattr(model_bench, "run_transfer", lambda *args: simulate(args[1], transfer(*args)))
    monkeypatch.setattr(model_bench, "run_noise", lambda corner: simulate("noise", 140e-6))
    return log


def test_bench_runs_its_simulations_one_at_a_time(monkeypatch):
    log = fake_runs(monkeypatch, rppd_at_trim=990.0)
    corner_run, trim_run, noise = model_bench.characterise(fake_corner(85.0, 1.32))
    assert log == ["corner", "trim", "noise"]
    assert (corner_run.celsius, trim_run.celsius, trim_run.vdd) == (85.0, 27.0, 1.2)
    assert noise == 140e-6


def test_bench_at_the_trim_condition_runs_one_transfer(monkeypatch):
    log = fake_runs(monkeypatch, rppd_at_trim=990.0)
    corner_run, trim_run, _ = model_bench.characterise(fake_corner(27.0, 1.2))
    assert log == ["corner", "noise"]
    assert trim_run is corner_run


def test_bench_rejects_devices_that_kept_their_temperature(monkeypatch):
    fake_runs(monkeypatch, rppd_at_trim=1000.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.characterise(fake_corner(85.0, 1.32))

TABLE = """# Generated by make trim; do not edit.
process,alpha1_word,alpha3_word,alpha1,alpha3,run
tt,130000,180,2031.2500,2.8125,signoff sim at trim_tt
ss,129000,-64,2015.6250,-1.0000,signoff sim at trim_ss
"""


def test_trim_table(tmp_path):
    path = tmp_path / "trim_words.csv"
    path.write_text(TABLE)
    assert model_bench.process_words("ss", path)[:2] == (129000, -64)
    assert model_bench.process_words("tt", path)[:2] == (130000, 180)
    with pytest.raises(model_bench.BenchError):
        model_bench.process_words("ff", path)
    with pytest.raises(model_bench.BenchError):
        model_bench.process_words("tt", tmp_path / "none.csv")
    path.write_text(TABLE.replace("130000", "lots"))
    with pytest.raises(model_bench.BenchError):
        model_bench.process_words("tt", path)


def test_transfer_rejects_a_garbled_file(tmp_path):
    path = tmp_path / "model_transfer.txt"
    path.write_text("\n".join(f"{x:.5f} {4 * x:.5f}" for x in np.linspace(-0.1125, 0.1125, 13)) + "\n0.2 nan\n")
    with pytest.raises(linearity.MeasurementError):
        linearity.read_points(path)
    path.write_text("\n".join(f"{x:.5f} {4 * x:.5f}" for x in np.linspace(-0.1125, 0.1125, 8)))
    with pytest.raises(linearity.MeasurementError):
        linearity.read_points(path)


def test_model_record_round_trip_and_case_file(tmp_path):
    stage = ideal_stage((0, 3.98, 0, -30.0, 0, 0))
    model.save(tmp_path / "model.json", stage.parameters, stage.parameters, {"corner": "tt", "seed": 1})
    parameters, record = model.load(tmp_path / "model.json")
    assert np.allclose(parameters.transfer.coefficients, stage.parameters.transfer.coefficients)
    out = tmp_path / "case.toml"
    assert model.main(["case", "--from", str(tmp_path), "--out", str(out)]) == 0
    case = tomllib.loads(out.read_text())
    assert out.read_text().startswith("# Generated by python3 -m viepipe.model case")
    assert case["name"] == "tt" and len(case["levels"]) == 8
    assert case["alpha1"] == pytest.approx(3.98 / 4 * 2048, rel=1e-3)
    assert case["levels"][0] > 0 > case["levels"][7]


def test_missing_or_garbled_model_record_fails(tmp_path):
    assert model.main(["case", "--from", str(tmp_path), "--out", str(tmp_path / "case.toml")]) == 1
    (tmp_path / "model.json").write_text('{"transfer": [1, 2]}')
    assert model.main(["case", "--from", str(tmp_path), "--out", str(tmp_path / "case.toml")]) == 1


# through the logic in Verilator

@pytest.fixture(scope="module")
def logic():
    from viepipe import logic
    try:
        logic.build()
    except logic.LogicError as error:
        pytest.skip(f"no Verilator harness: {error}")
    return logic


def test_real_logic_converts_and_calibrates_like_the_reference(logic):
    stage = ideal_stage((0, 3.95, 0, -5.0, 0, 0))
    gain, cubic = model.exact_estimate(stage.calibration_levels())
    alpha1, alpha3 = model.calibrate(stage, logic)
    assert abs(alpha3 - words.alpha3_word(cubic)) <= 3
    assert words.edge_error_lsb(alpha1, alpha3, gain, cubic) < 0.02
    flash, residues = stage.convert(model.sine())
    codes = logic.convert(flash, residues, alpha1, alpha3)
    assert np.max(np.abs(codes - words.output_code(flash, residues, alpha1, alpha3))) <= 1
    assert model.sndr_db(codes) > 60.5
