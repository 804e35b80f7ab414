import re
import subprocess
import sys

from wirecode.template import ROOT

STAGE = ROOT / "tools" / "stage"
LINE = re.compile(r"stage (\S+)\s+([0-9.]+) s wall\s+([0-9.]+) core-minutes of\s+(\d+)\s+(\d+) MB peak \(exit (\d+)\)")


def _stage(tmp_path, name, *command):
    result = subprocess.run([str(STAGE), name, *command], cwd=tmp_path, capture_output=True, text=True)
    match = LINE.search(result.stdout)
    assert match, result.stdout
    return result.returncode, match.groups()


def test_cpu_time_and_wall_time(tmp_path):
    # about 0.6 s of one core, so 0.01 core-minutes, and at least as long on the wall
    code, (name, wall, minutes, share, peak, status) = _stage(
        tmp_path, "pytest", sys.executable, "-c", "import time\nt=time.process_time()\nwhile time.process_time()-t<0.6: pass")
    assert (code, name, share, status) == (0, "pytest", "5", "0")
    assert float(wall) >= 0.6
    assert 0.009 <= float(minutes) <= 0.02
    assert 1 <= int(peak) < 1000
    assert (tmp_path / "build" / "stages.txt").read_text().startswith("stage pytest")


def test_failing_command_keeps_its_status(tmp_path):
    code, (*_, status) = _stage(tmp_path, "block", sys.executable, "-c", "raise SystemExit(3)")
    assert code == 3 and status == "3"


def test_missing_command_fails(tmp_path):
    result = subprocess.run([str(STAGE), "views", "no-such-command-here"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
