import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TRIM_RTL = ROOT / "rtl" / "iref_trim.sv"
COSIM_RTL = ROOT / "rtl" / "iref_trim_cosim.sv"
TIMEOUT_S = 300


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"timed out after {TIMEOUT_S} s: {' '.join(map(str, command))}")
    if result.returncode != 0:
        pytest.fail(f"exit code {result.returncode}: {' '.join(map(str, command))}\n"
                    f"{result.stdout}\n{result.stderr}")
    return result


def cosim_command(output):
    # Same command as the Makefile rule for build/rtl/iref_trim_cosim.vvp
    return [tool("iverilog"), "-g2012", "-s", "iref_trim_cosim", "-o", str(output),
            str(COSIM_RTL), str(TRIM_RTL)]


def test_cosim_wrapper_builds(tmp_path):
    image = tmp_path / "iref_trim_cosim.vvp"
    run(cosim_command(image), tmp_path)
    text = image.read_text()

    # The d_cosim instance in ip/iref_trim_logic.spice has 12 inputs and 11 outputs.
    assert '.scope module, "iref_trim_cosim"' in text
    assert re.search(r'\.port_info 0 /INPUT 12 "from_spice"', text)
    assert re.search(r'\.port_info 1 /OUTPUT 11 "to_spice"', text)
