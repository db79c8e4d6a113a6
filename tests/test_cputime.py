import os
import subprocess
import sys
import time

import pytest

from viepipe import cputime
from viepipe.cputime import TimeError

TICKS = os.sysconf("SC_CLK_TCK")


def stat_line(comm, user, system):
    fields = ["S", "1", "1", "1", "0", "-1", "4194304", "10", "0", "0", "0", str(user), str(system), "0", "0", "20"]
    return f"1234 ({comm}) " + " ".join(fields)


def test_cpu_seconds_adds_user_and_system():
    assert cputime.cpu_seconds(stat_line("ngspice", 3 * TICKS, TICKS)) == pytest.approx(4.0)
    assert cputime.cpu_seconds(stat_line("ngspice", TICKS, 3 * TICKS)) == pytest.approx(4.0)


def test_command_name_with_spaces_and_parentheses():
    assert cputime.cpu_seconds(stat_line("a (b) c", 2 * TICKS, 0)) == pytest.approx(2.0)


@pytest.mark.parametrize("line", ["", "1234 ngspice S 1 2", "1234 (x) S 1 1 1 0 -1 4 10 0 0 0 two 1 0 0 20"])
def test_garbled_stat_line_fails(line):
    with pytest.raises(TimeError):
        cputime.cpu_seconds(line)


def test_run_key(tmp_path):
    runs = tmp_path / "build/signoff"
    assert cputime.run_key(runs / "viepipe/spec/stage1/tt/stage", runs) == "viepipe/spec/stage1/tt"
    assert cputime.run_key(runs / "viepipe/spec/model/fast", runs) == "viepipe/spec/model/fast"
    assert cputime.run_key(tmp_path / "build/flow", runs) is None
    assert cputime.run_key(runs, runs) is None


def test_cpu_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(TimeError):
        cputime.read_cpu(tmp_path / "none.csv")
    garbled = tmp_path / "cpu.csv"
    garbled.write_text("run,cpu_s\nviepipe/spec/stage1/tt,many\n")
    with pytest.raises(TimeError):
        cputime.read_cpu(garbled)
    garbled.write_text("bench,seconds\n")
    with pytest.raises(TimeError):
        cputime.read_cpu(garbled)


def test_report_adds_processes_of_a_run_and_times_its_log(tmp_path):
    runs = tmp_path / "build/signoff"
    for corner, wall in (("tt", 120), ("fast", 60)):
        folder = runs / "viepipe/spec/stage1" / corner
        folder.mkdir(parents=True)
        (folder / "command.log.cmd").write_text("")
        (folder / "command.log").write_text("")
        os.utime(folder / "command.log.cmd", (1000, 1000))
        os.utime(folder / "command.log", (1000 + wall, 1000 + wall))
    seen = {1: ("viepipe/spec/stage1/tt", 50.0), 2: ("viepipe/spec/stage1/tt", 25.0), 3: ("viepipe/spec/stage1/fast", 10.0)}
    cpu = tmp_path / "cpu.csv"
    cputime.write(seen, cpu)
    rows = {key: (wall, seconds) for key, wall, seconds in cputime.table(runs, cputime.read_cpu(cpu))}
    assert rows["viepipe/spec/stage1/tt"] == (pytest.approx(120), pytest.approx(75.0))
    assert rows["viepipe/spec/stage1/fast"] == (pytest.approx(60), pytest.approx(10.0))


def test_no_runs_fails(tmp_path):
    with pytest.raises(TimeError):
        cputime.table(tmp_path, {})


def test_sample_finds_a_busy_process_in_a_run_folder(tmp_path):
    runs = tmp_path / "build/signoff"
    folder = runs / "viepipe/spec/ra_loop/tt"
    folder.mkdir(parents=True)
    busy = "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass\ntime.sleep(5)\n"
    child = subprocess.Popen([sys.executable, "-c", busy], cwd=folder)
    try:
        seen = {}
        for _ in range(40):
            cputime.sample(runs, seen)
            if seen.get(child.pid, ("", 0.0))[1] >= 0.35:
                break
            time.sleep(0.05)
    finally:
        child.kill()
        child.wait()
    assert seen[child.pid][0] == "viepipe/spec/ra_loop/tt"
    assert 0.35 <= seen[child.pid][1] < 2.0
