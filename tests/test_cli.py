import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent

COMMANDS = {
    "drift": ["{missing}", "--figure", "drift10_ppm"],
    "line": ["{missing}"],
    "loop": ["{missing}", "{missing}"],
    "settle": ["{missing}", "{missing}", "--band", "5", "--nominal", "1e-5", "--floor", "0.5"],
    "match": ["{missing}"],
    "outputs": ["{missing}", "{missing}", "--vdd", "1.8"],
    "step": ["{missing}", "--at", "1e-6"],
    "disturb": ["{missing}", "--at", "1e-6"],
}


@pytest.mark.parametrize("module", COMMANDS)
def test_missing_file_exits_with_status_2(tmp_path, module):
    missing = str(tmp_path / "absent.txt")
    arguments = [argument.format(missing=missing) for argument in COMMANDS[module]]
    result = subprocess.run([sys.executable, "-m", f"meas.{module}", *arguments],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr == f"error: {missing}: file is missing\n"


def test_garbled_row_exits_with_status_2(tmp_path):
    path = tmp_path / "line.txt"
    path.write_text(" v-sweep i(vam0)\n 1.62 1e-5\n 1.8 1e-5 3\n 1.98 1e-5\n")
    result = subprocess.run([sys.executable, "-m", "meas.line", str(path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2 and result.stdout == ""
    assert result.stderr == f"error: {path}:3: 3 fields where the header names 2" \
        " (a vector name with a space in it also splits the header)\n"
