"""Verilator runs of the correction logic in rtl/."""

import fcntl
import hashlib
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from viepipe import words

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
HARNESS = RTL / "sim" / "harness.cpp"
BUILD = ROOT / "build" / "verilator"
BINARY = BUILD / "viepipe_harness"
TOP = "viepipe_hdc"

LATENCY = 3
SAMPLES = 2**18
RESET_CYCLES = 4
SETTLE_LIMIT = 1000
CALIBRATION_LIMIT = SAMPLES + LATENCY + 200


class LogicError(RuntimeError):
    """The logic could not be built or run, or gave an answer that breaks its contract."""


def sources():
    return sorted(RTL.glob("*.sv"))


def build():
    """Compile the Verilator harness of rtl/ into build/verilator/, unless it is up to date."""
    if shutil.which("verilator") is None:
        raise LogicError("verilator is not on PATH")
    if not sources():
        raise LogicError(f"no SystemVerilog sources in {RTL}")
    command = [
        "verilator", "--cc", "--exe", "--build", "-j", "2", "-Wall", "-Wno-fatal",
        "--top-module", TOP, f"-GLATENCY={LATENCY}",
        "-CFLAGS", f"-O2 -DLATENCY={LATENCY}",
        "-Mdir", str(BUILD), "-o", BINARY.name,
        *map(str, sources()), str(HARNESS),
    ]
    digest = hashlib.sha256(" ".join(command).encode())
    for path in sources() + [HARNESS]:
        digest.update(path.read_bytes())
    stamp = BUILD / "stamp"

    # benches that run side by side share the build, so one builds while the others wait
    BUILD.mkdir(parents=True, exist_ok=True)
    with open(BUILD / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if BINARY.is_file() and stamp.is_file() and stamp.read_text() == digest.hexdigest():
            return BINARY
        stamp.unlink(missing_ok=True)
        compiled = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (BUILD / "build.log").write_text(compiled.stdout + compiled.stderr)
        if compiled.returncode != 0 or not BINARY.is_file():
            raise LogicError(f"verilator build failed (log in {BUILD / 'build.log'}):\n{compiled.stderr[-2000:]}")
        stamp.write_text(digest.hexdigest())
    return BINARY


def run(script, folder):
    """Run a harness script in a folder and return its result lines as lists of words."""
    binary = build()
    folder = Path(folder)
    (folder / "script.txt").write_text("\n".join(script) + "\n")
    outcome = subprocess.run([str(binary), "script.txt", "result.txt"], cwd=folder, capture_output=True, text=True)
    if outcome.returncode != 0:
        raise LogicError(f"harness failed: {outcome.stderr.strip()}")
    return [line.split() for line in (folder / "result.txt").read_text().splitlines() if line.strip()]


def fields(line, name):
    """Key-value pairs of a result line that begins with name."""
    if not line or line[0] != name or len(line) % 2 != 1:
        raise LogicError(f"expected a '{name}' line, found {' '.join(line)!r}")
    try:
        return {key: int(value) for key, value in zip(line[1::2], line[2::2])}
    except ValueError:
        raise LogicError(f"garbled '{name}' line: {' '.join(line)!r}") from None


def write_numbers(path, values):
    np.savetxt(path, np.asarray(values, dtype=np.int64).reshape(len(values), -1), fmt="%d")


def check_calibration(result, samples):
    if result["samples"] != samples:
        raise LogicError(f"calibration emitted {result['samples']} samples, not {samples}")
    for key in ("missing", "stray_t", "valid_in_cal", "done_in_cal"):
        if key not in result:
            raise LogicError(f"calibration result without {key}")
        if result[key]:
            raise LogicError(f"calibration contract broken: {key} = {result[key]}")


def residue_array(residues, count=None):
    residues = np.asarray(residues)
    if residues.ndim != 1 or (count is not None and len(residues) != count):
        raise LogicError(f"expected {count} residue words, found shape {residues.shape}")
    if not np.issubdtype(residues.dtype, np.integer):
        if not np.all(residues == np.round(residues)):
            raise LogicError("residue words must be integers")
        residues = residues.astype(np.int64)
    limit = 2 ** (words.RESIDUE_BITS - 1)
    if residues.size and (residues.min() < -limit or residues.max() >= limit):
        raise LogicError("residue word out of 14-bit range")
    return residues.astype(np.int64)


def calibration_run(residues, folder):
    """Calibrate from reset in a folder; return the result fields and the emitted patterns."""
    folder = Path(folder)
    write_numbers(folder / "residues.txt", residues)
    lines = run([f"reset {RESET_CYCLES}", f"calibrate residues.txt patterns.txt {CALIBRATION_LIMIT}"], folder)
    result = fields(lines[-1] if lines else [], "calibration")
    check_calibration(result, SAMPLES)
    patterns = np.loadtxt(folder / "patterns.txt", dtype=np.int64, ndmin=1)
    return result, patterns


def sequence(count):
    """Pattern numbers that the generator emits from reset in calibration, sample by sample."""
    if not 0 <= count <= SAMPLES:
        raise LogicError(f"a calibration emits {SAMPLES} patterns; {count} asked")
    with tempfile.TemporaryDirectory() as folder:
        _, patterns = calibration_run(np.zeros(SAMPLES, dtype=np.int64), folder)
    return patterns[:count]


def calibrate(residues):
    """Run a calibration of 2**18 samples from reset and return the frozen (alpha1_word, alpha3_word)."""
    residues = residue_array(residues, SAMPLES)
    with tempfile.TemporaryDirectory() as folder:
        result, _ = calibration_run(residues, folder)
    return result["alpha1_est"], result["alpha3_est"]


def conversion_script(alpha1, alpha3):
    return [f"reset {RESET_CYCLES}", f"words {int(alpha1)} {int(alpha3)}", f"settle {SETTLE_LIMIT}",
            "convert samples.txt codes.txt"]


def read_codes(folder, count):
    """Codes of a convert command: dout one cycle after each sample, with the flags checked."""
    table = np.loadtxt(Path(folder) / "codes.txt", dtype=np.int64, ndmin=2)
    if table.shape[1] != 5 or len(table) < count + 1:
        raise LogicError(f"garbled conversion output of shape {table.shape}")
    aligned = table[1:count + 1]
    if not aligned[:, 1].all():
        raise LogicError("dout_valid low during a conversion")
    if aligned[:, 2].any() or aligned[:, 3].any():
        raise LogicError("cal or t high during a conversion")
    return aligned[:, 0]


def convert(flash, residues, alpha1, alpha3):
    """Normal-mode codes of samples (flash count p, residue word) with the given trim words on alpha1, alpha3."""
    flash = np.asarray(flash, dtype=np.int64)
    residues = residue_array(residues)
    if flash.shape != residues.shape:
        raise LogicError("flash and residues must have the same length")
    if flash.size and (flash.min() < 0 or flash.max() > 8):
        raise LogicError("flash count out of 0..8")
    with tempfile.TemporaryDirectory() as folder:
        write_numbers(Path(folder) / "samples.txt", np.stack([flash, residues], axis=1))
        run(conversion_script(alpha1, alpha3), folder)
        return read_codes(folder, len(flash))
