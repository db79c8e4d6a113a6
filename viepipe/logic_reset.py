"""Reset test of the correction logic in Icarus Verilog: unknown output bits after reset."""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests" / "logic" / "reset_tb.sv"
BUILD = ROOT / "build" / "logic_reset"
SUMMARY_KEYS = ("outputs", "cycles", "unknown", "dout_valid")


class ResetTestError(RuntimeError):
    """The reset test could not be built or run, or its log can't be read."""


def parse(log):
    """Number of unknown output bits in the testbench's log, checked against the bits it lists."""
    summaries = [line.split() for line in log.splitlines() if line.startswith("reset_test")]
    listed = [line for line in log.splitlines() if line.startswith("unknown_bit ")]
    if len(summaries) != 1:
        raise ResetTestError(f"expected one reset_test line, found {len(summaries)}")
    summary = summaries[0]
    if len(summary) != 1 + 2 * len(SUMMARY_KEYS) or tuple(summary[1::2]) != SUMMARY_KEYS:
        raise ResetTestError(f"garbled reset_test line: {' '.join(summary)}")
    try:
        outputs, cycles, unknown = (int(value) for value in summary[2:7:2])
    except ValueError:
        raise ResetTestError(f"garbled reset_test line: {' '.join(summary)}") from None
    if outputs <= 0 or cycles <= 0 or not 0 <= unknown <= outputs:
        raise ResetTestError(f"implausible reset_test line: {' '.join(summary)}")
    if unknown != len(listed):
        raise ResetTestError(f"{unknown} unknown outputs counted but {len(listed)} listed")
    return unknown


def run(build=BUILD, rtl=ROOT / "rtl"):
    """Compile and run the reset testbench on the RTL in a folder; return its log."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not on PATH")
    sources = sorted(Path(rtl).glob("*.sv"))
    if not sources or not TESTBENCH.is_file():
        raise ResetTestError("RTL or reset testbench missing")
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    image = build / "reset_tb.vvp"
    image.unlink(missing_ok=True)

    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), *map(str, sources), str(TESTBENCH)],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not image.is_file():
        raise ResetTestError(f"iverilog failed:\n{compiled.stderr.strip()}")
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    log = simulated.stdout + simulated.stderr
    (build / "reset_tb.log").write_text(log)
    if simulated.returncode != 0:
        raise ResetTestError(f"vvp exited with {simulated.returncode}:\n{log.strip()[-2000:]}")
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m viepipe.logic_reset", description=__doc__)
    parser.add_argument("--log", help="parse this log instead of running the testbench")
    args = parser.parse_args(argv)
    try:
        if args.log:
            path = Path(args.log)
            if not path.is_file():
                raise ResetTestError(f"{path}: no such file")
            log = path.read_text()
        else:
            log = run()
        unknown = parse(log)
    except (ResetTestError, subprocess.TimeoutExpired) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1
    for line in log.splitlines():
        if line.startswith("unknown_bit "):
            print(f"# {line}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
