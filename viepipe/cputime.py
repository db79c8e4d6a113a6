"""CPU and wall time of every bench run of the sign-off, for make times.

While signoff runs, `watch` reads /proc once a second and keeps, for every process that works for a bench
run (its working folder or its SIGNOFF_DIR lies in that run's folder under build/signoff), the largest user
plus system time it has shown. `report` adds these up per run folder and prints them beside the run's wall
time, taken from the times of its deck and its log. A process that lives less than a second between two
readings is missed, so the CPU figures are lower bounds by at most about a second a process.
"""

import argparse
import csv
import os
import signal
import sys
import time
from pathlib import Path

RUNS = Path("build/signoff")
CLOCK_TICKS = os.sysconf("SC_CLK_TCK")


class TimeError(Exception):
    """The readings can't give a time."""


def run_key(folder, runs):
    """The run folder (CONFIG/spec/BENCH/CORNER, or the first four parts of another path) that holds folder."""
    try:
        parts = Path(folder).resolve().relative_to(Path(runs).resolve()).parts
    except ValueError:
        return None
    if len(parts) < 2:
        return None
    return "/".join(parts[:4])


def cpu_seconds(stat_line):
    """User plus system time of one /proc/PID/stat line, in seconds."""
    fields = stat_line.rsplit(")", 1)[-1].split()
    if ")" not in stat_line or len(fields) < 13:
        raise TimeError(f"not a stat line: {stat_line[:60]!r}")
    try:
        user, system = int(fields[11]), int(fields[12])
    except ValueError:
        raise TimeError(f"not a stat line: {stat_line[:60]!r}") from None
    return (user + system) / CLOCK_TICKS


def process_key(pid, runs):
    """Run folder of a process from its SIGNOFF_DIR or, failing that, its working folder."""
    proc = Path("/proc") / str(pid)
    environment = (proc / "environ").read_bytes().split(b"\0")
    for entry in environment:
        if entry.startswith(b"SIGNOFF_DIR="):
            key = run_key(entry.split(b"=", 1)[1].decode(errors="replace"), runs)
            if key:
                return key
    return run_key(os.readlink(proc / "cwd"), runs)


def sample(runs, seen):
    """One reading of every process; seen maps pid to (run folder, largest CPU seconds)."""
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        pid = int(entry)
        try:
            key = seen[pid][0] if pid in seen else process_key(pid, runs)
            if key is None:
                continue
            seconds = cpu_seconds((Path("/proc") / entry / "stat").read_text())
        except (OSError, TimeError):
            continue
        seen[pid] = (key, max(seconds, seen.get(pid, (key, 0.0))[1]))


def write(seen, out):
    totals = {}
    for key, seconds in seen.values():
        totals[key] = totals.get(key, 0.0) + seconds
    partial = Path(f"{out}.partial")
    with open(partial, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["run", "cpu_s"])
        for key in sorted(totals):
            writer.writerow([key, f"{totals[key]:.1f}"])
    partial.replace(out)


def watch(runs, out, interval=1.0):
    """Read /proc until stopped by a signal or until the parent is gone, writing out after every reading."""
    stopping = []
    signal.signal(signal.SIGTERM, lambda *_: stopping.append(True))
    parent = os.getppid()
    seen = {}
    while not stopping and os.getppid() == parent:
        sample(runs, seen)
        write(seen, out)
        time.sleep(interval)
    sample(runs, seen)
    write(seen, out)


def read_cpu(path):
    path = Path(path)
    if not path.is_file():
        raise TimeError(f"{path}: no CPU readings; make test writes them")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["run", "cpu_s"]:
        raise TimeError(f"{path}: not a CPU table")
    try:
        return {row[0]: float(row[1]) for row in rows[1:]}
    except (IndexError, ValueError):
        raise TimeError(f"{path}: unreadable row") from None


def wall_seconds(folder):
    """Wall time of a run folder: from its deck (or command line) to its log."""
    folder = Path(folder)
    for log, start in (("run.log", "run.sp"), ("command.log", "command.log.cmd")):
        if (folder / log).is_file() and (folder / start).is_file():
            return (folder / log).stat().st_mtime - (folder / start).stat().st_mtime
    return None


def table(runs, cpu):
    """Rows of run folder, wall seconds (None where no log) and CPU seconds, in folder order."""
    runs = Path(runs)
    folders = {str(log.parent.relative_to(runs)) for name in ("run.log", "command.log") for log in runs.glob(f"*/spec/*/*/{name}")}
    rows = [(key, wall_seconds(runs / key), cpu.get(key, 0.0)) for key in sorted(folders | set(cpu))]
    if not rows:
        raise TimeError(f"{runs}: no bench runs")
    return rows


def report(runs, cpu_path):
    rows = table(runs, read_cpu(cpu_path))
    print(f"{'bench run':56s} {'wall min':>9s} {'CPU min':>9s}")
    for key, wall, cpu in rows:
        wall_text = f"{wall / 60:9.1f}" if wall is not None else f"{'-':>9s}"
        print(f"  {key:54s} {wall_text} {cpu / 60:9.1f}")
    print(f"  {'all bench runs':54s} {'':9s} {sum(row[2] for row in rows) / 60:9.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("action", choices=["watch", "report"])
    parser.add_argument("cpu", help="CSV of CPU seconds per run folder")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the sign-off runs")
    arguments = parser.parse_args(argv)
    try:
        if arguments.action == "watch":
            watch(arguments.runs, arguments.cpu)
        else:
            report(arguments.runs, arguments.cpu)
    except (TimeError, OSError) as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
