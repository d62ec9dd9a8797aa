import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TYPICAL = CASES / "model_params_typical.txt"
GATE_ON_LINE = CASES / "model_params_gate_on_line.txt"
PATCH = ROOT / "tests" / "faults" / "ctrl_fine_polarity.patch"
MOVE = re.compile(r"^polarity: integrator (-?[\d.]+) LSB before and (-?[\d.]+) LSB after", re.M)

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not on PATH")


def run_bench(tree, params):
    vvp = tree / "logic_tb.vvp"
    sources = ["tb/logic_tb.sv", "model/doglock_model.sv"] + sorted(str(path.relative_to(tree)) for path in (tree / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + sources, cwd=tree, check=True)
    result = subprocess.run(["vvp", "-n", str(vvp), f"+params={params}", "+case=polarity"], cwd=tree,
                            capture_output=True, text=True)
    return result.stdout + result.stderr


def polarity_case(tree, params):
    """The logic bench's polarity case alone in `tree`: failure count, integrator move (LSB) and log."""
    log = run_bench(tree, params)
    failures = re.search(r"^failures = (\d+)$", log, re.M)
    assert failures, log
    move = MOVE.search(log)
    return int(failures.group(1)), (float(move.group(2)) - float(move.group(1))) if move else None, log


def copy_tree(destination):
    for part in ("rtl", "tb", "model"):
        shutil.copytree(ROOT / part, destination / part)
    return destination


def test_polarity_case_locks_with_the_measured_sign(tmp_path):
    failures, move, log = polarity_case(copy_tree(tmp_path), TYPICAL)
    assert failures == 0, log
    assert "polarity: lock after" in log
    # 0.5 MHz at 0.266 MHz a unit near band 37
    assert move == pytest.approx(1.9, abs=0.4)


def test_polarity_case_fails_on_a_table_of_the_old_sign(tmp_path):
    failures, move, log = polarity_case(copy_tree(tmp_path), GATE_ON_LINE)
    assert failures > 0
    assert move is None or move < 0, log


def test_polarity_case_fails_without_the_output_inversion(tmp_path):
    tree = copy_tree(tmp_path)
    subprocess.run(["patch", "-s", "-p1", "-i", str(PATCH)], cwd=tree, check=True)
    assert "7'(i) < count_next;" in (tree / "rtl" / "ctrl_filter.sv").read_text()
    failures, move, log = polarity_case(tree, TYPICAL)
    assert failures > 0
    assert move is None or move < 0, log


def test_polarity_case_fails_on_a_missing_table(tmp_path):
    log = run_bench(copy_tree(tmp_path), tmp_path / "none.txt")
    assert "cannot open" in log
    assert not re.search(r"^failures = \d+$", log, re.M)
