import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import loop  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1 / loop.REFERENCE_HZ


def test_first_cycle_maps_log_lines_to_reference_edges():
    reference = 2e-9 + PERIOD * np.arange(10)
    log = {"time_ps": np.round((reference + 3e-12) * 1e12), "gear": np.array([0] * 4 + [1] * 6),
           "lock": np.array([0] * 10)}
    assert loop.first_cycle(reference, log, "gear") == 4
    assert loop.first_cycle(reference, log, "lock") == -1
    later = dict(log, time_ps=log["time_ps"][2:], gear=log["gear"][2:])
    assert loop.first_cycle(reference, later, "gear") == 4


def test_lock_point_from_the_model_table():
    params = loop.model_bench().model_run().read_params(CASES / "model_params_typical.txt")
    point = loop.model_lock_point(params, 0.6)
    # band 37 needs 25.5 LSB, band 36 56.6 LSB and band 38 -6 LSB
    assert (point["band"], point["halves"]) == (37, 51)
    assert point["lsb_hz"] == pytest.approx(0.2685e6)


def test_lock_point_near_an_end_of_the_fine_range_fails():
    params = loop.model_bench().model_run().read_params(CASES / "model_params_typical.txt")
    params["dco_band"] = {0: 4.28e9, 36: 4.0176e9, 37: 4.0174e9, 38: 4.0172e9, 63: 3.8615e9}
    with pytest.raises(loop.LoopError, match="too near an end"):
        loop.model_lock_point(params, 0.6)


def test_lock_point_refuses_a_table_out_of_order():
    params = loop.model_bench().model_run().read_params(CASES / "model_params_typical.txt")
    params["dco_band"] = {0: 4.28e9, 63: 3.8615e9, 36: 4.01538e9, 37: 4.00688e9, 38: 3.99838e9}
    with pytest.raises(loop.LoopError, match="out of order"):
        loop.model_lock_point(params, 0.6)
