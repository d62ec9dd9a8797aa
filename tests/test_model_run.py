import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "model" / "run.py"
TYPICAL = ROOT / "tests" / "cases" / "model_params_typical.txt"

sys.path.insert(0, str(ROOT / "model"))
import run  # noqa: E402


def wrong_sign(tmp_path):
    text = TYPICAL.read_text()
    assert "dco_fine_hz 0.2685e6" in text
    path = tmp_path / "params.txt"
    path.write_text(text.replace("dco_fine_hz 0.2685e6", "dco_fine_hz -0.2685e6"))
    return path


def test_wrong_sign_fine_step_ends_on_one_line(tmp_path):
    params = wrong_sign(tmp_path)
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, str(RUNNER), "--out", str(out), str(params)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "Traceback" not in result.stderr
    lines = result.stderr.splitlines()
    assert all(line.startswith("progress model:") for line in lines[:-1])
    assert lines[-1].startswith(f"run.py: {params}: no lock point in the DCO table")
    assert "disagree on the sign" in lines[-1]
    assert not out.exists()


def test_wrong_sign_keeps_what_the_folder_held(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "notes.txt").write_text("kept\n")
    with pytest.raises(run.ParamsError, match="disagree on the sign"):
        run.limit_cycle(wrong_sign(tmp_path), out)
    run.remove_new(out, {"notes.txt"})
    assert [path.name for path in out.iterdir()] == ["notes.txt"]


def test_typical_limit_cycle_figures(tmp_path):
    result = run.limit_cycle(TYPICAL, tmp_path)
    assert result["model.dj_positions"] == 24
    assert result["model.dj_lock_band"] == 37
    assert result["model.dj_fine_code"] == 25
    # one fine LSB of 0.27 MHz gives a triangle of a few ps; half or twice it is wrong
    assert 1.5 < result["model.dj_pp_ps"] < 2.5
