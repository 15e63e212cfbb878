import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TRIM_RTL = ROOT / "rtl" / "iref_trim.sv"
COSIM_RTL = ROOT / "rtl" / "iref_trim_cosim.sv"
LOGIC_NETLIST = ROOT / "ip" / "iref_trim_logic.spice"
TIMEOUT_S = 300

INPUTS = ["clk", "rst_n", "test_mode", "start", "decision", *(f"code_in{bit}" for bit in range(7)), "load"]
OUTPUTS = [*(f"code{bit}" for bit in range(7)), "round", "reset", "latch", "steer", "done"]
PORTS = ["vdd", "vss", *INPUTS, *OUTPUTS]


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

    # The d_cosim instance in ip/iref_trim_logic.spice has 13 inputs and 12 outputs.
    assert '.scope module, "iref_trim_cosim"' in text
    assert re.search(r'\.port_info 0 /INPUT 13 "from_spice"', text)
    assert re.search(r'\.port_info 1 /OUTPUT 12 "to_spice"', text)


# SUBCIRCUIT PINS

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def statement(name):
    found = [line for line in logical_lines(LOGIC_NETLIST.read_text()) if line.split()[0] == name]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    return found[0]


def vectors(line):
    return re.findall(r"\[([^\]]*)\]", line)


def test_subcircuit_ports():
    assert statement(".subckt").split()[1:] == ["iref_trim_logic", *PORTS]


def test_cosim_pins_follow_the_ports():
    # Each digital pin of the d_cosim instance is d_ and the name of its port, inputs first.
    inputs, outputs = vectors(statement("atrim"))
    assert inputs.split() == [f"d_{port}" for port in INPUTS]
    assert outputs.split() == [f"d_{port}" for port in OUTPUTS]


def test_bridges_follow_the_ports():
    analog, digital = vectors(statement("abridge_in"))
    assert re.findall(r"%vd\((\w+) vss\)", analog) == INPUTS
    assert digital.split() == [f"d_{port}" for port in INPUTS]
    digital, bridged = vectors(statement("abridge_out"))
    assert digital.split() == [f"d_{port}" for port in OUTPUTS]
    assert bridged.split() == [f"bridged_{port}" for port in OUTPUTS]


def test_cosim_vectors_follow_the_ports():
    text = COSIM_RTL.read_text()
    inputs = re.search(r"assign \{([^}]*)\} = held;", text).group(1)
    outputs = re.search(r"assign to_spice = \{([^}]*)\};", text).group(1)
    verilog = [name.strip().replace("[", "").replace("]", "") for name in inputs.split(",")]
    assert verilog == INPUTS
    verilog = [name.strip().replace("[", "").replace("]", "") for name in outputs.split(",")]
    assert verilog == OUTPUTS
