"""The model bench: block simulations of ra at the corner and at the trim condition, then the model's figures."""

import csv
import fcntl
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from viepipe import linearity, model, spice, words

TRANSFER_BENCH = spice.ROOT / "benches/model_transfer.sp"
NOISE_BENCH = spice.ROOT / "benches/ra_noise.sp"
STAGE2_LOAD = spice.ROOT / "benches/lib/stage2_load.sp"
TRIM_TABLE = spice.ROOT / "doc/trim_words.csv"
TRANSFER_FILE = "model_transfer.txt"

MODEL_SEED = 1
CALIBRATION_SEED = 7
# Odd seeds only, because a stage draws its noise from its seed plus one.
SPREAD_SEEDS = range(101, 141, 2)
SPICE_MINUTES = 15

# An rppd whose value moves by less than this over more than 10 K has not taken the temperature.
RPPD_MOVE = 1e-3
TEMPERATURE_SPAN = 10.0


class BenchError(Exception):
    """A simulation or an input of the bench is missing or wrong."""


@dataclass
class Corner:
    name: str
    process: str
    celsius: float
    vdd: float
    header: str
    netlist: Path
    folder: Path

    @property
    def at_trim(self):
        return abs(self.celsius - spice.TRIM_CELSIUS) < 0.01 and abs(self.vdd - spice.TRIM_VDD) < 1e-6


def corner_from_environment():
    names = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}; run this through signoff sim")
    header = Path(os.environ["SIGNOFF_HEADER"])
    if not header.is_file():
        raise BenchError(f"{header}: no such file")
    return Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_TEMP"]),
                  float(os.environ["SIGNOFF_VDD"]), header.read_text(), Path(os.environ["SIGNOFF_NETLIST"]),
                  Path(os.environ["SIGNOFF_DIR"]))


# block simulations

@dataclass
class TransferRun:
    x: np.ndarray
    out: np.ndarray
    celsius: float
    vdd: float
    rppd_ohm: float
    deck: Path


def run_transfer(corner, label, celsius=None, vdd=None):
    folder = corner.folder / label
    deck = spice.compose(f"model transfer of ra, {label}", corner.header, corner.netlist, TRANSFER_BENCH, celsius, vdd)
    text = spice.run(deck, folder, "transfer", SPICE_MINUTES)
    taken = spice.values(text)
    try:
        conditions = [taken[name] for name in ("bench_temp", "bench_vdd", "bench_rppd")]
        x, out = linearity.read_points(folder / TRANSFER_FILE)
    except KeyError as error:
        raise BenchError(f"{folder}: the transfer run printed no {error}") from None
    except linearity.MeasurementError as error:
        raise BenchError(str(error)) from None
    wanted = (corner.celsius if celsius is None else celsius, corner.vdd if vdd is None else vdd)
    if abs(conditions[0] - wanted[0]) > 0.01 or abs(conditions[1] - wanted[1]) > 1e-3:
        raise BenchError(f"{folder}: the run took {conditions[0]:g} C and {conditions[1]:g} V, not {wanted[0]:g} C and {wanted[1]:g} V")
    return TransferRun(x, out, conditions[0], conditions[1], conditions[2], folder / "transfer.sp")


def check_temperatures(corner_run, trim_run):
    """The devices, not only the B sources, must take the trim condition's temperature."""
    if abs(corner_run.celsius - trim_run.celsius) > TEMPERATURE_SPAN:
        moved = abs(trim_run.rppd_ohm / corner_run.rppd_ohm - 1)
        if moved < RPPD_MOVE:
            raise BenchError(f"rppd moved by {moved:.2e} between {corner_run.celsius:g} C and {trim_run.celsius:g} C, "
                             "so the devices kept one temperature")


def run_noise(corner):
    folder = corner.folder / "noise"
    deck = spice.compose("noise of ra in phi2", corner.header, corner.netlist, NOISE_BENCH)
    taken = spice.values(spice.run(deck, folder, "noise", SPICE_MINUTES))
    return read_noise(taken, folder)


def read_noise(taken, where):
    """Input-referred amplifier noise (V) from the ra_noise deck's printout."""
    ratio, noise = taken.get("rppd_noise_ratio"), taken.get("noise_uv")
    gain, lowest = taken.get("noise_gain"), taken.get("noise_fmin_hz")
    if ratio is None or not 0.9 < ratio < 1.1:
        raise BenchError(f"{where}: rppd made no thermal noise in .noise")
    if gain is None or not 3 < gain < 5:
        raise BenchError(f"{where}: the noise run measured no closed-loop gain near 4")
    first_bin = model.SAMPLE_RATE / model.RECORD
    if lowest is None or not abs(lowest / first_bin - 1) < 1e-4:
        raise BenchError(f"{where}: the noise run starts at {lowest} Hz, not at the record's first bin ({first_bin:g} Hz)")
    if noise is None or not math.isfinite(noise) or not noise > 0:
        raise BenchError(f"{where}: the noise run printed no noise_uv")
    return noise * 1e-6


def characterise(corner, with_trim=True):
    """Transfer at the corner (and at 27 C, 1.2 V of its process) and noise at the corner.

    The runs go one after another, because sign-off counts the bench as one core.
    """
    corner_run = run_transfer(corner, "corner")
    trim_run = corner_run
    if with_trim and not corner.at_trim:
        trim_run = run_transfer(corner, "trim", spice.TRIM_CELSIUS, spice.TRIM_VDD)
    amplifier_noise = run_noise(corner)
    check_temperatures(corner_run, trim_run)
    return corner_run, trim_run, amplifier_noise


def netlist_capacitances(corner):
    return model.read_capacitances(corner.netlist.read_text(), STAGE2_LOAD.read_text())


# trim table

def process_words(process, path=None):
    """The committed trim words of a process: alpha1 word, alpha3 word, and the run that made them."""
    path = Path(path or TRIM_TABLE)
    if not path.is_file():
        raise BenchError(f"{path}: no trim table; make trim writes it")
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    try:
        for row in csv.DictReader(rows):
            if row["process"] == process:
                return int(row["alpha1_word"]), int(row["alpha3_word"]), row["run"]
    except (KeyError, ValueError, TypeError) as error:
        raise BenchError(f"{path}: not a trim table ({error})") from None
    raise BenchError(f"{path}: no words for process {process}")


# figures

def logic_module():
    try:
        from viepipe import logic
    except ImportError as error:
        raise BenchError(f"the logic is missing: {error}") from None
    # Corners run side by side, and each would otherwise compile the harness into the same folder.
    lock = spice.ROOT / "build" / "verilator.lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        logic.build()
    return logic


def coefficient_lines(label, transfer, run):
    names = ", ".join(f"c{order} = {value:.6g}" for order, value in enumerate(transfer.coefficients))
    return [f"# residue transfer {label} (fifth-order least squares of {len(run.x)} levels, {run.deck}): {names}"]


def main():
    try:
        corner = corner_from_environment()
        table = process_words(corner.process)
        caps = netlist_capacitances(corner)
        corner_run, trim_run, amplifier_noise = characterise(corner)
        logic = logic_module()
    except (BenchError, spice.SpiceError, model.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"model: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    transfer = model.Transfer.fit(corner_run.x, corner_run.out)
    trim_transfer = model.Transfer.fit(trim_run.x, trim_run.out)
    parameters = model.Parameters(caps, transfer, amplifier_noise, corner.celsius)
    trim_parameters = model.Parameters(caps, trim_transfer, amplifier_noise, spice.TRIM_CELSIUS)

    # calibration at the trim condition against the transistor fit there
    trim_stage = model.Stage(trim_parameters, seed=MODEL_SEED)
    own_words = model.calibrate(trim_stage, logic, CALIBRATION_SEED)
    trim_gain, trim_cubic = model.residue_coefficients(trim_transfer)
    gain, cubic = model.residue_coefficients(transfer)
    edge_error = words.edge_error_lsb(*own_words, trim_gain, trim_cubic)

    # conversion at the corner with the committed words and with the correction off
    stage = model.Stage(parameters, seed=MODEL_SEED)
    trimmed = model.sndr(stage, logic, table[0], table[1])
    untrimmed = model.sndr(model.Stage(parameters, seed=MODEL_SEED), logic, *model.untrimmed_words())

    # the same words on other draws of mismatch, offsets and noise
    started = os.times()
    spread = model.sndr_over_seeds(parameters, logic, table[0], table[1], SPREAD_SEEDS)
    ended = os.times()
    spread_cpu = sum(ended[:4]) - sum(started[:4])

    ktc = math.sqrt(model.ktc_variance(caps, corner.celsius))
    lines = [
        f"sndr_db = {trimmed:.3f}",
        f"sndr_untrimmed_db = {untrimmed:.3f}",
        f"sndr_seeds_mean_db = {spread.mean():.3f}",
        f"sndr_seeds_worst_db = {spread.min():.3f}",
        f"sndr_seeds_std_db = {spread.std(ddof=1):.3f}",
        f"# SNDR over seeds {SPREAD_SEEDS.start}, {SPREAD_SEEDS.start + SPREAD_SEEDS.step} ... {SPREAD_SEEDS[-1]} "
        f"({len(spread)} draws, table words): {ended.elapsed - started.elapsed:.1f} s, {spread_cpu:.1f} s of CPU with the logic runs",
        f"cal_edge_err_lsb = {edge_error:.4f}",
        f"cal_bias_lsb = {model.fifth_order_bias_lsb(trim_transfer):.4f}",
        f"alpha1_drift_pct = {100 * (gain / trim_gain - 1):.4f}",
        f"alpha3_drift_steps = {cubic - trim_cubic:.4f}",
        f"trim_alpha1_change = {own_words[0] - table[0]}",
        f"trim_alpha3_change = {own_words[1] - table[1]}",
        "# noise: the amplifier figure is an estimate from .noise of ra frozen in phi2; kT/C from the netlist's capacitors",
        f"amplifier_noise_uv = {amplifier_noise * 1e6:.2f}",
        f"ktc_noise_uv = {ktc * 1e6:.2f}",
        f"stage2_ktc_uv = {parameters.stage2_noise() * 1e6:.2f}",
        f"# stage 2: kT/C on {caps.stage2 * 1e12:.4f} pF a side ({STAGE2_LOAD.relative_to(spice.ROOT)}), differential, "
        f"divided by the residue gain {transfer.coefficients[1]:.4f}",
        f"input_noise_uv = {parameters.input_noise() * 1e6:.2f}",
        f"# trim words from the table: alpha1 {table[0]}, alpha3 {table[1]} ({table[2]})",
        f"# trim words of this calibration (2^18 samples in Verilator at 27 C, 1.2 V, seed {CALIBRATION_SEED}): "
        f"alpha1 {own_words[0]}, alpha3 {own_words[1]}",
        f"# fitted at the trim condition: gain {trim_gain:.4f}, cubic {trim_cubic:.4f} residue steps per DAC unit (cubed); "
        f"at the corner: gain {gain:.4f}, cubic {cubic:.4f}",
        f"# Cs {caps.sampling * 1e12:.4f} pF ({caps.sampling_area:.1f} um2), DAC unit {caps.unit * 1e15:.2f} fF "
        f"({caps.unit_area:.2f} um2), Cf {caps.feedback * 1e15:.1f} fF, from cap_cmim in {corner.netlist} at {model.CMIM_DENSITY * 1e15:g} fF/um2",
        f"# Cp {caps.parasitic * 1e15:.1f} fF: " + ", ".join(f"{name} {value * 1e15:.1f} fF" for name, value in caps.wiring.items()),
        f"# mismatch: {model.CMIM_MATCHING * 100:g}% / sqrt(area in um2), seed {MODEL_SEED}; comparator offsets sigma "
        f"{model.COMPARATOR_SIGMA * 1e3:g} mV (the specification's limit)",
        *coefficient_lines(f"at {corner.name}", transfer, corner_run),
        *coefficient_lines("at 27 C, 1.2 V", trim_transfer, trim_run),
    ]
    print("\n".join(lines))

    model.save(corner.folder / model.RECORD_NAME, parameters, trim_parameters, {
        "corner": corner.name, "process": corner.process, "seed": MODEL_SEED,
        "run": f"signoff sim signoff/viepipe.toml model --corner {corner.name}",
        "netlist": "extracted ra" if "extracted" in corner.netlist.read_text()[:2000] else "schematic ra",
        "own_words": list(own_words), "table_words": list(table[:2]),
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
