import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import pending_rows  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
DOGLOCK = ROOT / "signoff" / "doglock.toml"
OUTSIDE = ROOT / "bench" / "outside.toml"
PENDING = CASES / "pending_rows_pending.txt"
MODEL = (CASES / "pending_rows_model_console.txt", CASES / "pending_rows_model_table.md")
BBPD = (CASES / "pending_rows_bbpd_console.txt", CASES / "pending_rows_bbpd_table.md")


def run(capsys, config, files, status=1, pending=PENDING):
    code = pending_rows.main([str(config), str(files[0]), str(files[1]), "--status", str(status),
                              "--pending", str(pending)])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err


def copied(tmp_path, files, console=None, table=None):
    """The case's console and table, each with one text replaced."""
    paths = []
    for source, edit in zip(files, (console, table)):
        text = source.read_text()
        if edit:
            assert edit[0] in text
            text = text.replace(edit[0], edit[1], 1)
        paths.append(tmp_path / source.name)
        paths[-1].write_text(text)
    return paths


def pending_file(tmp_path, line):
    path = tmp_path / "pending"
    path.write_text("# open items\n" + line + "\n")
    return path


# FAILING ROWS

def test_listed_row_is_printed_with_its_reason(capsys):
    code, out, err = run(capsys, DOGLOCK, MODEL)
    assert code == 0 and err == ""
    assert out == ["row rj not measured, pending: the noise budget is not built yet, so bench model prints no rj_rms_ps"]


def test_unlisted_row_fails(capsys):
    code, out, _ = run(capsys, OUTSIDE, BBPD)
    assert code == 1
    assert out == ["row block_bbpd_decision_2 missed on the schematic, not pending: 0 (at least 1) at typical"]


def test_unlisted_row_fails_beside_a_listed_one(capsys, tmp_path):
    files = copied(tmp_path, MODEL, console=("row lock_time, met on the schematic: 36.6 us",
                                             "row lock_time, missed on the schematic: 136.6 us"),
                   table=("36.6 | us | typical | 36.6 | 36.6 | met on the schematic",
                          "136.6 | us | typical | 136.6 | 136.6 | missed on the schematic"))
    code, out, _ = run(capsys, DOGLOCK, files)
    assert code == 1
    assert out[0].startswith("row rj not measured, pending:")
    assert out[1] == "row lock_time missed on the schematic, not pending: 136.6 us (at most 100) at typical"


def test_failing_stretch_row_gates_nothing(capsys, tmp_path):
    pending = pending_file(tmp_path, "doglock:spec:dj_limit_cycle  not the row under test")
    code, out, _ = run(capsys, DOGLOCK, MODEL, pending=pending)
    assert code == 1
    assert [line.split()[1] for line in out] == ["rj"]


@pytest.mark.parametrize("key, code", [
    ("outside:spec:block_bbpd_decision_2", 0),
    ("outside:spec:block_bbpd_decision_*", 0),
    ("*:spec:block_bbpd_decision_2", 0),
    ("out*:spec:*", 0),
    ("outside:spec", 0),
    ("doglock:spec:block_bbpd_decision_2", 1),
    ("outside:goals:block_bbpd_decision_2", 1),
    ("outside:spec:block_bbpd_decision_20", 1),
    ("outside:spec:block_bbpd_decision", 1),
    ("block_bbpd_decision_2", 1),
])
def test_key_forms(capsys, tmp_path, key, code):
    assert run(capsys, OUTSIDE, BBPD, pending=pending_file(tmp_path, f"{key}   reason of the row"))[0] == code


def test_name_key_of_the_configuration_counts(capsys, tmp_path):
    config = tmp_path / "blocks.toml"
    config.write_text('name = "outside-$variant"\n[vars]\nvariant = "cold"\n')
    pending = pending_file(tmp_path, "outside-cold:spec:block_bbpd_decision_2   held at the cold variant")
    code, out, _ = run(capsys, config, BBPD, pending=pending)
    assert code == 0
    assert out == ["row block_bbpd_decision_2 missed on the schematic, pending: held at the cold variant"]


# EXIT STATUS OF SIGNOFF SIM

def test_every_row_met(capsys, tmp_path):
    files = copied(tmp_path, BBPD, console=("decision_2, missed", "decision_2, met"),
                   table=("| 0 | 0 | missed on the schematic |", "| 0 | 0 | met on the schematic |"))
    assert run(capsys, OUTSIDE, files, status=0) == (0, [], "")
    code, out, _ = run(capsys, OUTSIDE, files, status=1)
    assert code == 1
    assert out[0].startswith("signoff sim exited with 1 and no failing row")


def test_bench_without_rows_follows_signoff_sim(capsys, tmp_path):
    console = tmp_path / "console.txt"
    console.write_text("standin typical: locked=1\nNot a sign-off.\n")
    table = tmp_path / "table.md"
    table.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n")
    assert run(capsys, OUTSIDE, (console, table), status=0)[0] == 0
    assert run(capsys, OUTSIDE, (console, table), status=1)[0] == 1


# MISSING OR GARBLED REPORTS

def test_missing_table_fails(capsys, tmp_path):
    code, out, err = run(capsys, DOGLOCK, (MODEL[0], tmp_path / "table.md"))
    assert code == 2 and out == []
    assert "table.md: cannot be read" in err


def test_missing_console_fails(capsys, tmp_path):
    code, _, err = run(capsys, DOGLOCK, (tmp_path / "console.txt", MODEL[1]))
    assert code == 2 and "console.txt: cannot be read" in err


def test_missing_pending_file_fails(capsys, tmp_path):
    code, _, err = run(capsys, DOGLOCK, MODEL, pending=tmp_path / "pending")
    assert code == 2 and "pending: cannot be read" in err


@pytest.mark.parametrize("console, table", [
    (None, ("| Row | Limit |", "| Row | Bound |")),
    (None, ("|---|---|", "|===|===|")),
    (None, ("| not measured (stretch) |", "| not measured (stretch)")),
    (None, ("| at most 1.5 |  |", "| at most 1.5 | |  |")),
    (None, ("| at most 100 | 36.6 | us | typical | 36.6 | 36.6 | met on the schematic |",
            "| at most 100 | 36.6 | us | typical | 36.6 | 36.6 |  |")),
    (("row lock_time, met", "row lock_time: met"), None),
    (("row lock_time, met", "row lock_time, missed"), None),
    (None, ("| not measured |", "| met on the schematic |")),
])
def test_garbled_report_fails(capsys, tmp_path, console, table):
    code, out, err = run(capsys, DOGLOCK, copied(tmp_path, MODEL, console, table))
    assert code == 2 and out == []
    assert err.startswith("pending_rows: ")


def test_table_cell_with_an_escaped_pipe_is_read(capsys, tmp_path):
    files = copied(tmp_path, MODEL, table=("sqrt(2/pi)/sigma", "sqrt(2/pi)/sigma \\| in that gear"))
    assert run(capsys, DOGLOCK, files)[0] == 0


def test_garbled_pending_row_fails(capsys, tmp_path):
    code, _, err = run(capsys, DOGLOCK, MODEL, pending=pending_file(tmp_path, "doglock:spec:rj"))
    assert code == 2 and "garbled pending row" in err
    code, _, err = run(capsys, DOGLOCK, MODEL, pending=pending_file(tmp_path, "doglock::rj  reason"))
    assert code == 2


def test_unreadable_configuration_fails(capsys, tmp_path):
    config = tmp_path / "doglock.toml"
    config.write_text("name = \n")
    code, _, err = run(capsys, config, MODEL)
    assert code == 2 and "doglock.toml: cannot be read" in err
