import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import sweep_long  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def run_folder(tmp_path, case, name, bench="loop_long", corner="slow"):
    folder = tmp_path / name
    log = folder / "spec" / bench / corner / "command.log"
    log.parent.mkdir(parents=True)
    shutil.copy(CASES / case, log)
    return folder


def test_rows_on_loop_figures_give_their_bounds():
    limits = sweep_long.bounds()
    assert limits["step_err_pct"] == ("model_agreement", None, 20)
    assert limits["power_mw"] == ("power", None, 35)
    assert limits["locked"] == ("lock_tt", 1, None)


def test_locked_run_has_its_figures_and_no_failure(tmp_path):
    folder = run_folder(tmp_path, "sweep_long_locked.log", "typ", bench="loop", corner="typical")
    run = sweep_long.read_run(folder, sweep_long.bounds())
    assert run["failures"] == []
    assert (run["bench"], run["corner"]) == ("loop", "typical")
    assert run["figures"]["step_err_pct"] == pytest.approx(4.62)
    assert run["figures"]["power_mw"] == pytest.approx(8.65)
    assert run["figures"]["cpu_min_total"] == pytest.approx(66.1)


def test_failed_run_lists_each_failure(tmp_path):
    folder = run_folder(tmp_path, "sweep_long_failed.log", "slow")
    failures = sweep_long.read_run(folder, sweep_long.bounds())["failures"]
    assert any(failure.startswith("locked = 0") for failure in failures)
    assert any(failure.startswith("step_err_pct = 27.5") for failure in failures)
    assert any(failure.startswith("power_mw = 36.2") for failure in failures)
    assert any("the step run gave no detector error" in failure for failure in failures)


def test_garbled_figure_and_missing_run_fail(tmp_path):
    garbled = run_folder(tmp_path, "sweep_long_garbled.log", "fast", corner="fast")
    failures = sweep_long.read_run(garbled, sweep_long.bounds())["failures"]
    assert any("unreadable figure: power_mw" in failure for failure in failures)
    assert any("power_mw not printed" in failure for failure in failures)
    missing = sweep_long.read_run(tmp_path / "absent", sweep_long.bounds())
    assert missing["failures"] and missing["corner"] is None


def test_document_names_every_run_and_the_script_exits_on_a_failure(tmp_path, monkeypatch):
    passed = run_folder(tmp_path, "sweep_long_locked.log", "typ", corner="typical")
    failed = run_folder(tmp_path, "sweep_long_failed.log", "slow")
    doc = tmp_path / "sweep_long.md"
    monkeypatch.setattr(sys, "argv", ["sweep_long.py", "--doc", str(doc), str(passed), str(failed)])
    assert sweep_long.main() == 1
    text = doc.read_text()
    assert "| 1 | loop_long | typical | passed |" in text
    assert "| 2 | loop_long | slow | failed |" in text
    assert "| Figure | typical | slow |" in text
    assert "Run 2, loop_long at slow:" in text
    assert "| step_err_pct | 4.62 | 27.5 |" in text
    monkeypatch.setattr(sys, "argv", ["sweep_long.py", "--doc", str(doc), str(passed)])
    assert sweep_long.main() == 0
    assert "Every run passed." in doc.read_text()


def test_unfinished_run_is_named_so(tmp_path):
    folder = run_folder(tmp_path, "sweep_long_unfinished.log", "slow")
    run = sweep_long.read_run(folder, sweep_long.bounds())
    assert run["failures"] == ["locked not printed: the run stopped early or had not finished"]
    assert run["figures"]["lock_band"] == 35
    assert "| 1 | loop_long | slow | stopped early or not finished |" in sweep_long.document([run])


def test_document_names_no_folder(tmp_path, monkeypatch):
    passed = run_folder(tmp_path, "sweep_long_locked.log", "typ", corner="typical")
    failed = run_folder(tmp_path, "sweep_long_failed.log", "slow")
    log = failed / "spec" / "loop_long" / "slow" / "command.log"
    with log.open("a") as text:
        text.write(f"model: model run step failed, see {failed.resolve()}/spec/loop_long/slow/model/step/console.txt\n")
        text.write(f"loop: no raw file in {sweep_long.ROOT}/build/sim/sweep-long/slow\n")
        text.write("OSError: [Errno 2] No such file or directory: '/tmp/ngspice/loop.raw'\n")
    doc = tmp_path / "sweep_long.md"
    absent = tmp_path / "absent"
    monkeypatch.setattr(sys, "argv", ["sweep_long.py", "--doc", str(doc), str(passed), str(failed), str(absent)])
    assert sweep_long.main() == 1
    text = doc.read_text()
    assert str(tmp_path) not in text and str(sweep_long.ROOT) not in text
    assert "/tmp" not in text and "typ" not in text.replace("typical", "")
    assert "| 3 |  |  | did not run |" in text
    assert "| Figure | typical | slow | run 3 |" in text
    assert "Run 3:" in text
    assert "- model: model run step failed, see spec/loop_long/slow/model/step/console.txt" in text
    assert "- loop: no raw file in build/sim/sweep-long/slow" in text
    assert "No such file or directory: 'loop.raw'" in text
