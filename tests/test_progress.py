import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
import bbpd_offset  # noqa: E402
import cycles  # noqa: E402
import div2  # noqa: E402
import loop  # noqa: E402
import spur  # noqa: E402
from budget import sources  # noqa: E402


class Started(Exception):
    pass


def watched(monkeypatch, cpu=None):
    """loop.ngspice replaced by a stand-in that keeps its keywords, and returns cpu or stops the caller."""
    calls = []

    def ngspice(folder, name, text, **keywords):
        calls.append((name, keywords))
        if cpu is None:
            raise Started(name)
        return cpu
    monkeypatch.setattr(loop, "ngspice", ngspice)
    return calls


def fake_run(tmp_path):
    return {"dir": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
            "name": "typical", "vdd": 1.2}


# CPU-MINUTE PROGRESS LINE

def test_progress_line_gives_the_cpu_minutes_of_the_run(monkeypatch, capsys):
    monkeypatch.setattr(loop, "cpu_seconds", lambda pid: 150.0 if pid == os.getpid() else 0.0)
    bbpd_offset.progress(Path("."), "budget_kicks", os.getpid())
    assert capsys.readouterr().out == "progress budget_kicks: 2.5 CPU min\n"


# BUDGET DECKS

def test_budget_deck_is_watched_and_reports_its_end(monkeypatch, capsys, tmp_path):
    calls = watched(monkeypatch, cpu=90.0)
    cpu = {}
    sources.run_deck(fake_run(tmp_path), cpu, "budget_noise", "* deck\n")
    assert cpu == {"budget_noise": 90.0}
    assert calls == [("budget_noise", {"watch": True, "report": bbpd_offset.progress})]
    assert capsys.readouterr().out == "progress budget_noise: done, 1.5 CPU min\n"


def test_failed_budget_deck_reports_nothing(monkeypatch, capsys, tmp_path):
    def failing(*arguments, **keywords):
        raise loop.LoopError("ngspice failed")
    monkeypatch.setattr(loop, "ngspice", failing)
    with pytest.raises(loop.LoopError):
        sources.run_deck(fake_run(tmp_path), {}, "budget_kicks", "* deck\n")
    assert capsys.readouterr().out == ""


# COMMAND BENCHES

def test_spur_runs_are_watched(monkeypatch, tmp_path):
    calls = watched(monkeypatch)
    with pytest.raises(Started):
        spur.spur_deck(fake_run(tmp_path), "spur_probe", 2e-9, 4e-9, [(0.0, 31, 88)], [], [], ["v(xcore.tp)"])
    assert calls == [("spur_probe", {"watch": True, "report": bbpd_offset.progress})]


def test_cycles_fixed_runs_are_watched(monkeypatch, tmp_path):
    calls = watched(monkeypatch)
    with pytest.raises(Started):
        cycles.fixed_run(fake_run(tmp_path), "cycles_start", 31, 88, 2e-9, 4e-9, [], ["v(xcore.tp)"])
    assert calls == [("cycles_start", {"watch": True, "report": bbpd_offset.progress})]


def test_div2_sweep_is_watched(monkeypatch, tmp_path):
    calls = watched(monkeypatch)
    with pytest.raises(Started):
        div2.sweep_run(fake_run(tmp_path), 0.79, 0.4)
    assert calls == [("sweep", {"watch": True, "report": bbpd_offset.progress})]
