"""Behavioural model of the stage, with its parameters taken from block simulations at one corner."""

import argparse
import json
import re
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy import constants

from viepipe import words

BOLTZMANN = constants.k
ZERO_CELSIUS = constants.zero_Celsius

# cap_cmim, SG13G2 process specification; the edge term is CJSW of cmim_core in the kit's model card
CMIM_DENSITY = 1.5e-15
CMIM_EDGE = 40e-18
CMIM_MATCHING = 0.01

# summing-node wiring of the ra benches, an estimate, per side
SUMMING_WIRING = 300e-15

DELTA = words.DELTA
UNIT = words.UNIT
FULL_SCALE = 0.6

FLASH_THRESHOLDS = DELTA * (np.arange(8) - 3.5)
BACKEND_THRESHOLDS = UNIT * (2 * np.arange(1, 17) - 17)
BACKEND_SEGMENT = 2 * UNIT
# Stage 2 is taken to resolve one flash17 step beyond its own segment on either side.
BACKEND_REACH = BACKEND_SEGMENT
COMPARATOR_SIGMA = 0.010

UNITS_PER_SIDE = 32
GROUP_SIZE = 4
SEQUENCE_UNITS = 3
MID_CODE = 4

CALIBRATION_SAMPLES = 2**18
FIT_LEVELS = 31
FIT_SPAN = 0.75 * DELTA
EDGE_UNITS = 2

SNDR_AMPLITUDE = 0.5348
SAMPLE_RATE = 2e6
RECORD = 4096
SIGNAL_CYCLES = 2039

CELLS = {"sampling": ("sample_caps", "topp"), "unit": ("dac_unit", "top"), "feedback": ("ra", "sump")}
FEEDBACK_OUTPUT = "resp"
STAGE2_LOAD = ("stage2_load", ("sp", "sn"))


class ModelError(Exception):
    """The model's inputs can't give a figure."""


# netlist capacitors

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", word.strip().lower())
    if not match:
        raise ModelError(f"not a SPICE number: {word}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


@dataclass
class Capacitor:
    name: str
    nodes: tuple
    farads: float
    area_um2: float = 0.0

    @property
    def drawn(self):
        return self.area_um2 > 0


def subcircuit_lines(text, cell):
    """The device lines of one subcircuit, continuations joined, nested subcircuits left out."""
    lines = re.sub(r"\n\+", " ", text).split("\n")
    body, depth = None, 0
    for line in lines:
        tokens = line.split()
        if not tokens or line.lstrip().startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if body is not None:
                depth += 1
            elif len(tokens) > 1 and tokens[1].lower() == cell.lower():
                body = []
            continue
        if keyword == ".ends" and body is not None:
            if depth == 0:
                return body
            depth -= 1
            continue
        if body is not None and depth == 0:
            body.append(line.strip())
    raise ModelError(f"the netlist has no subcircuit {cell}")


def capacitors(text, cell):
    """cap_cmim instances (w, l, m in um) and plain capacitors of one subcircuit."""
    found = []
    for line in subcircuit_lines(text, cell):
        parts = line.split()
        name = parts[0]
        if name[0] in "xX" and any(part.lower() == "cap_cmim" for part in parts):
            sizes = dict(part.lower().split("=", 1) for part in parts if "=" in part)
            try:
                width, length = spice_number(sizes["w"]) * 1e6, spice_number(sizes["l"]) * 1e6
                copies = spice_number(sizes.get("m", "1"))
            except KeyError:
                raise ModelError(f"{cell}: {name} has no w or l") from None
            area = width * length
            farads = CMIM_DENSITY * area + CMIM_EDGE * 2 * (width + length)
            found.append(Capacitor(name, tuple(parts[1:3]), farads * copies, area))
        elif name[0] in "cC" and len(parts) >= 4:
            copies = [spice_number(part.split("=", 1)[1]) for part in parts[4:] if part.lower().startswith("m=")]
            found.append(Capacitor(name, tuple(parts[1:3]), spice_number(parts[3]) * (copies[0] if copies else 1.0)))
    return found


@dataclass
class Capacitances:
    sampling: float
    sampling_area: float
    unit: float
    unit_area: float
    feedback: float
    parasitic: float
    stage2: float
    wiring: dict = field(default_factory=dict)

    @property
    def dac(self):
        return UNITS_PER_SIDE * self.unit

    @property
    def summing(self):
        return self.sampling + self.dac + self.feedback + self.parasitic


def read_stage2(text):
    """Stage 2's sampling capacitor, one side, from the netlist of its stand-in."""
    cell, nodes = STAGE2_LOAD
    drawn = [cap for cap in capacitors(text, cell) if cap.drawn]
    sides = []
    for node in nodes:
        plates = [cap for cap in drawn if node in [n.lower() for n in cap.nodes]]
        if len(plates) != 1:
            raise ModelError(f"{cell}: expected one cap_cmim on {node}, found {len(plates)}")
        sides.append(plates[0].farads)
    if abs(sides[0] - sides[1]) > 1e-3 * sides[0]:
        raise ModelError(f"{cell}: the sampling capacitors differ ({sides[0]:.4g} F and {sides[1]:.4g} F)")
    return sides[0]


def read_capacitances(text, load_text):
    """Cs, the DAC unit, Cf and the summing-node parasitics of one side from the netlist of the cells, and
    stage 2's sampling capacitor from the netlist of the stage-2 stand-in."""
    drawn, wiring = {}, {}
    for role, (cell, node) in CELLS.items():
        found = capacitors(text, cell)
        on_node = [cap for cap in found if node in [n.lower() for n in cap.nodes]]
        plates = [cap for cap in on_node if cap.drawn]
        if role == "feedback":
            plates = [cap for cap in plates if FEEDBACK_OUTPUT in [n.lower() for n in cap.nodes]]
        if len(plates) != 1:
            raise ModelError(f"{cell}: expected one cap_cmim on {node}, found {len(plates)}")
        drawn[role] = plates[0]
        copies = UNITS_PER_SIDE if role == "unit" else 1
        wiring[cell] = copies * sum(cap.farads for cap in on_node if not cap.drawn)
    wiring["summing-node estimate"] = SUMMING_WIRING
    return Capacitances(sampling=drawn["sampling"].farads, sampling_area=drawn["sampling"].area_um2,
                        unit=drawn["unit"].farads, unit_area=drawn["unit"].area_um2,
                        feedback=drawn["feedback"].farads, parasitic=sum(wiring.values()),
                        stage2=read_stage2(load_text), wiring=wiring)


# sampling noise

def ktc_variance(caps, celsius):
    """Differential input-referred variance of the bottom-plate sample and the summing-node reset."""
    kelvin = celsius + ZERO_CELSIUS
    return 2 * BOLTZMANN * kelvin * (1 / caps.sampling + caps.summing / caps.sampling**2)


def stage2_ktc_variance(caps, celsius, gain):
    """Differential variance of stage 2's own sample, kT/C on each of its two capacitors, referred to the
    stage input through the residue gain."""
    if not gain > 0:
        raise ModelError(f"a residue gain of {gain} can't refer stage 2's noise to the input")
    kelvin = celsius + ZERO_CELSIUS
    return 2 * BOLTZMANN * kelvin / caps.stage2 / gain**2


# flash and DAC

class Flash:
    def __init__(self, thresholds, sigma=0.0, rng=None):
        offsets = sigma * rng.standard_normal(len(thresholds)) if sigma else 0.0
        self.thresholds = np.asarray(thresholds, dtype=float) + offsets

    def decide(self, volts):
        return np.sum(np.asarray(volts, dtype=float)[..., None] > self.thresholds, axis=-1)


def unit_sigma(area_um2):
    return CMIM_MATCHING / np.sqrt(area_um2)


class Dac:
    """32 units a side in eight groups of four. Groups 4 and 5 switch unit by unit, so their first
    three units carry the sequences: t_j = +1 lifts unit j of group 5 to vrefp, t_j = -1 drops unit j
    of group 4 to vrefn."""

    def __init__(self, sizes=None):
        self.sizes = np.ones(UNITS_PER_SIDE) if sizes is None else np.asarray(sizes, dtype=float)

    @classmethod
    def drawn(cls, area_um2, rng):
        return cls(1 + unit_sigma(area_um2) * rng.standard_normal(UNITS_PER_SIDE))

    def signs(self, flash, sequences=None):
        """+1 for a unit at vrefp, -1 at vrefn, one row a sample."""
        group = np.arange(UNITS_PER_SIDE) // GROUP_SIZE
        signs = np.where(group < np.asarray(flash)[..., None], 1, -1)
        if sequences is not None:
            sequences = np.asarray(sequences)
            lifted = MID_CODE * GROUP_SIZE + np.arange(SEQUENCE_UNITS)
            dropped = (MID_CODE - 1) * GROUP_SIZE + np.arange(SEQUENCE_UNITS)
            signs[..., lifted] = np.where(sequences > 0, 1, signs[..., lifted])
            signs[..., dropped] = np.where(sequences < 0, -1, signs[..., dropped])
        return signs

    def volts(self, flash, sequences=None):
        return self.signs(flash, sequences) @ self.sizes * DELTA / 8


# residue amplifier

@dataclass
class Transfer:
    """out = sum c_k x^k of the differential amplifier input and output."""
    coefficients: np.ndarray

    def __call__(self, x):
        return np.polynomial.polynomial.polyval(np.asarray(x, dtype=float), self.coefficients)

    @classmethod
    def fit(cls, x, out, order=5):
        x, out = np.asarray(x, dtype=float), np.asarray(out, dtype=float)
        if x.shape != out.shape or x.size <= order:
            raise ModelError(f"a fit of order {order} needs more than {order} points, found {x.size}")
        return cls(np.polynomial.polynomial.polyfit(x, out, order))


def gain_cubic(x, out):
    """Least-squares a0 + a1 x + a3 x^3."""
    x = np.asarray(x, dtype=float)
    design = np.column_stack([np.ones_like(x), x, x**3])
    return np.linalg.lstsq(design, np.asarray(out, dtype=float), rcond=None)[0]


def fit_grid():
    return np.linspace(-FIT_SPAN, FIT_SPAN, FIT_LEVELS)


def residue_coefficients(transfer):
    """Gain and cubic of the transfer's least-squares fit over +-0.75 delta, residue steps per DAC unit."""
    x = fit_grid()
    _, gain, cubic = gain_cubic(x, transfer(x))
    return gain * UNIT / words.RESIDUE_LSB, cubic * UNIT**3 / words.RESIDUE_LSB


# back end

class BackEnd:
    """flash17 picks the stage-2 segment and ideal stages beyond it resolve the rest."""

    def __init__(self, sigma=0.0, rng=None):
        self.flash = Flash(BACKEND_THRESHOLDS, sigma, rng)

    def residue(self, out):
        segment = self.flash.decide(out)
        centre = (segment - len(BACKEND_THRESHOLDS) // 2) * BACKEND_SEGMENT
        reached = centre + np.clip(np.asarray(out) - centre, -BACKEND_REACH, BACKEND_REACH)
        return words.residue_word(reached)


# the stage

@dataclass
class Parameters:
    """What one corner's block simulations and the netlist give the model."""
    capacitances: Capacitances
    transfer: Transfer
    amplifier_noise: float
    celsius: float

    def stage2_noise(self):
        gain = self.transfer.coefficients[1]
        return float(np.sqrt(stage2_ktc_variance(self.capacitances, self.celsius, gain)))

    def input_noise(self):
        variance = ktc_variance(self.capacitances, self.celsius) + self.stage2_noise()**2 + self.amplifier_noise**2
        return float(np.sqrt(variance))


class Stage:
    def __init__(self, parameters, seed=1, mismatch=True, offsets=True, noise=True):
        rng = np.random.default_rng(seed)
        sigma = COMPARATOR_SIGMA if offsets else 0.0
        caps = parameters.capacitances
        self.parameters = parameters
        self.flash = Flash(FLASH_THRESHOLDS, sigma, rng)
        self.backend = BackEnd(sigma, rng)
        self.dac = Dac.drawn(caps.unit_area, rng) if mismatch else Dac()
        sampling = caps.sampling * (1 + unit_sigma(caps.sampling_area) * rng.standard_normal()) if mismatch else caps.sampling
        self.sampling_gain = sampling / caps.dac
        self.noise = parameters.input_noise() if noise else 0.0
        self.rng = np.random.default_rng(seed + 1)

    def residue(self, vin, flash, sequences=None, noise=0.0):
        return self.sampling_gain * vin - self.dac.volts(flash, sequences) + noise

    def convert(self, vin):
        """Flash code and residue word of each input sample in normal mode."""
        vin = np.asarray(vin, dtype=float)
        flash = self.flash.decide(vin)
        x = self.residue(vin, flash, noise=self.noise * self.rng.standard_normal(vin.shape))
        return flash, self.backend.residue(self.parameters.transfer(x))

    def calibration_levels(self):
        """Noise-free residue of each pattern, residue steps: input zero, mid code, sequences on the DAC."""
        sequences = words.pattern_bits(np.arange(8))
        x = self.residue(0.0, np.full(8, MID_CODE), sequences)
        return self.parameters.transfer(x) / words.RESIDUE_LSB

    def calibration_noise(self):
        """rms residue noise in calibration, residue steps."""
        gain = self.parameters.transfer.coefficients[1]
        return gain * self.noise / words.RESIDUE_LSB


def calibrate(stage, logic, seed=7):
    """Trim words from a 2^18-sample calibration through the logic."""
    patterns = logic.sequence(CALIBRATION_SAMPLES)
    residues = words.calibration_residues(stage.calibration_levels(), patterns, stage.calibration_noise(), seed)
    return logic.calibrate(residues)


def exact_estimate(levels):
    """Gain and cubic (residue steps per DAC unit) of an estimator with infinitely many samples."""
    levels = np.asarray(levels, dtype=float)
    bits = words.pattern_bits(np.arange(8))
    cubic = -np.mean(levels * np.prod(bits, axis=1)) / 6
    gain = -np.mean(levels * bits.sum(axis=1)) / 3 - 7 * cubic
    return gain, cubic


def ideal_levels(transfer):
    """Calibration levels with an exact DAC, x = -S delta/4, residue steps."""
    sequences = words.pattern_bits(np.arange(8))
    return transfer(-sequences.sum(axis=1) * UNIT) / words.RESIDUE_LSB


def fifth_order_bias_lsb(transfer):
    """Estimator's fit against the least-squares fit at the residue edge, input-referred, 10-bit LSB.

    The levels come from an exact DAC, so only the orders above three show.
    """
    gain, cubic = exact_estimate(ideal_levels(transfer))
    fitted_gain, fitted_cubic = residue_coefficients(transfer)
    edge = EDGE_UNITS
    difference = gain * edge + cubic * edge**3 - (fitted_gain * edge + fitted_cubic * edge**3)
    return words.CODES_PER_UNIT * difference / fitted_gain


# dynamic test

def sine(amplitude=SNDR_AMPLITUDE, cycles=SIGNAL_CYCLES, count=RECORD, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


def sndr_db(codes, cycles=SIGNAL_CYCLES):
    """SNDR of a coherent record: every bin but DC and the signal's is noise and distortion."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < 2 * cycles:
        raise ModelError(f"{codes.size} samples can't hold {cycles} cycles below Nyquist")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:-1] *= 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if not rest > 0:
        raise ModelError("no noise in the record")
    return float(10 * np.log10(signal / rest))


def sndr(stage, logic, alpha1, alpha3):
    flash, residues = stage.convert(sine())
    return sndr_db(logic.convert(flash, residues, alpha1, alpha3))


def sndr_over_seeds(parameters, logic, alpha1, alpha3, seeds):
    """SNDR of one stage a seed, each with its own mismatch, offsets and noise, and the same trim words."""
    return np.array([sndr(Stage(parameters, seed=seed), logic, alpha1, alpha3) for seed in seeds])


def untrimmed_words():
    return words.NOMINAL_ALPHA1, 0


# parameters saved by the model bench

def save(path, parameters, trim, extra):
    record = {
        "capacitances": asdict(parameters.capacitances),
        "transfer": list(map(float, parameters.transfer.coefficients)),
        "transfer_trim": list(map(float, trim.transfer.coefficients)),
        "amplifier_noise": parameters.amplifier_noise,
        "celsius": parameters.celsius,
        "celsius_trim": trim.celsius,
        **extra,
    }
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def load(path, trim=False):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    try:
        record = json.loads(path.read_text())
        caps = Capacitances(**record["capacitances"])
        key = "transfer_trim" if trim else "transfer"
        transfer = Transfer(np.array(record[key], dtype=float))
        celsius = record["celsius_trim" if trim else "celsius"]
        parameters = Parameters(caps, transfer, float(record["amplifier_noise"]), float(celsius))
    except (ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: not a model record ({error})") from None
    if transfer.coefficients.shape != (6,):
        raise ModelError(f"{path}: the transfer needs six coefficients")
    return parameters, record


# case files for the logic bench

RECORD_NAME = "model.json"


def case_text(parameters, record, name, command, seed=7):
    stage = Stage(parameters, seed=record.get("seed", 1))
    gain, cubic = residue_coefficients(parameters.transfer)
    levels = ", ".join(f"{level:.3f}" for level in stage.calibration_levels())
    source = (f"model at {record.get('corner', name)}, {record.get('netlist', 'extracted ra')}, {record.get('run', 'model bench')}, "
              f"levels with the DAC mismatch of seed {record.get('seed', 1)}")
    return "\n".join([
        f"# Generated by {command}; do not edit.",
        f'name = "{name}"',
        f'source = "{source}"',
        f"levels = [{levels}]",
        f"noise = {stage.calibration_noise():.3f}",
        f"seed = {seed}",
        f"alpha1 = {gain:.4f}",
        f"alpha3 = {cubic:.4f}",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m viepipe.model")
    commands = parser.add_subparsers(dest="command", required=True)
    case = commands.add_parser("case", help="calibration case for the logic bench from a model bench run")
    case.add_argument("--from", dest="run", required=True, help="the model bench's run folder")
    case.add_argument("--out", required=True)
    case.add_argument("--name")
    args = parser.parse_args(argv)

    try:
        parameters, record = load(Path(args.run) / RECORD_NAME)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    name = args.name or record.get("corner") or Path(args.run).name
    command = f"python3 -m viepipe.model case --from {args.run} --out {args.out}"
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(case_text(parameters, record, name, command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
