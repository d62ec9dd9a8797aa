import difflib
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "analog" / "gen_dco.py"
NETLIST = ROOT / "analog" / "dco.sp"


def generate(folder):
    target = folder / "dco.sp"
    result = subprocess.run([sys.executable, str(SCRIPT), str(target)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return target.read_text()


def differences(generated, committed):
    return [line for line in difflib.unified_diff(generated.splitlines(), committed.splitlines(), lineterm="", n=0)
            if line[:1] in "+-" and not line.startswith(("+++", "---"))]


def test_committed_netlist_is_generated(tmp_path):
    diff = differences(generate(tmp_path), NETLIST.read_text())
    assert not diff, "analog/dco.sp differs from analog/gen_dco.py's output:\n" + "\n".join(diff[:20])


# Device lines are found by pattern, so that the checks outlive changes to the netlist's sizes and names.
def device_lines(lines):
    return [k for k, line in enumerate(lines) if line.startswith("x") and " w=" in line]


def test_hand_edit_is_caught(tmp_path):
    generated = generate(tmp_path)
    lines = generated.splitlines(keepends=True)
    index = device_lines(lines)[len(device_lines(lines)) // 2]
    edited = lines.copy()
    edited[index] = edited[index].replace(" w=", " w=2*", 1)
    diff = differences(generated, "".join(edited))
    assert diff == ["-" + lines[index].rstrip("\n"), "+" + edited[index].rstrip("\n")]


def test_dropped_line_is_caught(tmp_path):
    generated = generate(tmp_path)
    lines = generated.splitlines(keepends=True)
    index = device_lines(lines)[-1]
    diff = differences(generated, "".join(lines[:index] + lines[index + 1:]))
    assert diff == ["-" + lines[index].rstrip("\n")]


def test_script_leaves_the_committed_netlist_alone(tmp_path):
    before = NETLIST.read_bytes()
    generate(tmp_path)
    assert NETLIST.read_bytes() == before
