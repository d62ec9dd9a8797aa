import importlib.util
import json
import math
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

BAND = (1e4, 62.5e6)            # specified jitter band at the 2 GHz output
GRID_POINTS = 2000
SOURCES = ["dco_core", "dco_tail", "refbuf", "bbpd"]
LABEL = ("estimate: random jitter from .noise, the impulse sensitivity function and measured "
         "sensitivities, through the linearised tracking-gear loop; ngspice's devices are silent in transient")


class CombineError(Exception):
    pass


def model_run():
    spec = importlib.util.spec_from_file_location("model_run", ROOT / "model" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# SPECTRA

def core_phase(found, offset):
    """Double-sideband phase noise (rad^2/Hz) of the DCO core, from its phase-rate density."""
    core = found["dco_core"]
    return (core["white"] + core["flicker"] / offset) / (2 * math.pi * offset) ** 2


def tail_phase(found, offset):
    """Phase noise of the tail current's frequency noise: K^2 S_i / f^2."""
    tail = found["dco_tail"]
    frequency = np.asarray(tail["frequency"], dtype=float)
    current = np.asarray(tail["current"], dtype=float)
    if frequency.size < 2 or frequency.size != current.size or np.any(current <= 0) or np.any(np.diff(frequency) <= 0):
        raise CombineError("the tail current's spectrum is missing or garbled")
    if frequency[0] > offset[0] * 1.0001 or frequency[-1] < offset[-1] * 0.9999:
        raise CombineError("the tail current's spectrum does not cover the jitter band")
    density = np.exp(np.interp(np.log(offset), np.log(frequency), np.log(current)))
    return tail["sensitivity"] ** 2 * density / offset ** 2


def edge_phase(sigma_s, carrier_hz, reference_hz, offset):
    """White timing noise of sigma an edge at the reference rate, as DCO phase (rad^2/Hz)."""
    return np.full_like(offset, (2 * math.pi * carrier_hz) ** 2 * 2 * sigma_s ** 2 / reference_hz)


def rms_jitter_s(phase_density, offset, carrier_hz):
    """rms timing jitter from a one-sided phase density over the offsets given."""
    if np.any(~np.isfinite(phase_density)) or np.any(phase_density < 0):
        raise CombineError("a phase density that is not finite or is negative")
    return math.sqrt(np.trapezoid(phase_density, offset)) / (2 * math.pi * carrier_hz)


def largest(values):
    """Name of the largest value; a NaN or a missing value fails."""
    if not values:
        raise CombineError("no sources to compare")
    for name, value in values.items():
        if value is None or not math.isfinite(value):
            raise CombineError(f"source {name} has no figure")
    return max(values, key=values.get)


def limit_cycle_rms_ps(figures):
    """rms of the limit cycle: the model's own rms where it prints one, else the peak-to-peak of
    a triangle, whose rms is pp / sqrt(12)."""
    if "model.dj_rms_ps" in figures:
        return float(figures["model.dj_rms_ps"]), "model.dj_rms_ps"
    if "model.dj_pp_ps" not in figures:
        raise CombineError("the model printed no limit-cycle figure (model.dj_pp_ps)")
    return float(figures["model.dj_pp_ps"]) / math.sqrt(12), "model.dj_pp_ps as a triangle"


# LOOP

def loop_gain(params, figures, offset):
    if "model.sigma_trk_ps" not in figures:
        raise CombineError("the model printed no tracking-gear sigma (model.sigma_trk_ps)")
    sigma = float(figures["model.sigma_trk_ps"]) * 1e-12
    if not sigma > 0:
        raise CombineError(f"the tracking-gear sigma {sigma:.3g} s is not positive")
    runner = model_run()
    proportional, integral = runner.gear_gains_hz(params, "trk")
    return runner.open_loop(offset, params["ref_hz"], runner.nominal_hz(params), sigma, proportional, integral)


def shaped(found, params, open_loop, offset):
    """Phase density at the output from each source: the DCO's through 1 / (1 + L), the
    reference buffer's and the detector's through L / (1 + L), referred to the DCO."""
    carrier = params["divide"] * params["ref_hz"]
    high = np.abs(1 / (1 + open_loop)) ** 2
    low = np.abs(open_loop / (1 + open_loop)) ** 2
    timing = found["timing"]
    for name in ("refbuf", "bbpd"):
        if name not in timing or not timing[name] >= 0:
            raise CombineError(f"the measured sources hold no timing noise for {name}")
    free = {
        "dco_core": core_phase(found, offset),
        "dco_tail": tail_phase(found, offset),
        "refbuf": edge_phase(timing["refbuf"], carrier, params["ref_hz"], offset),
        "bbpd": edge_phase(timing["bbpd"], carrier, params["ref_hz"], offset),
    }
    output = {
        "dco_core": free["dco_core"] * high,
        "dco_tail": free["dco_tail"] * high,
        "refbuf": free["refbuf"] * low,
        "bbpd": free["bbpd"] * low,
    }
    return free, output, carrier


def jitter(found, params, figures, folder):
    """Random jitter of the budget in the tracking gear, each source alone, the largest, and the
    limit cycle beside it, labelled as estimates. Writes folder/budget.json with the spectra."""
    for key in ("dco_core", "dco_tail", "timing"):
        if key not in found:
            raise CombineError(f"the measured sources hold no {key}")
    offset = np.geomspace(BAND[0], BAND[1], GRID_POINTS)
    open_loop = loop_gain(params, figures, offset)
    free, output, carrier = shaped(found, params, open_loop, offset)

    alone = {name: rms_jitter_s(output[name], offset, carrier) * 1e12 for name in SOURCES}
    total = math.sqrt(sum(value ** 2 for value in alone.values()))
    cycle_rms, cycle_source = limit_cycle_rms_ps(figures)
    result = {"model.rj_rms_ps": total}
    result.update({f"model.rj_{name}_ps": value for name, value in alone.items()})
    result["model.rj_largest"] = largest(alone)
    result["model.dj_rms_ps"] = cycle_rms
    result["model.tj_rms_ps"] = math.sqrt(total ** 2 + cycle_rms ** 2)
    result["model.rj_label"] = LABEL
    result["model.tj_label"] = f"estimate: deterministic (limit cycle, from {cycle_source}) plus random, in rms"

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    record = {
        "corner": found.get("corner"),
        "label": LABEL,
        "carrier_hz": carrier,
        "offset_hz": offset.tolist(),
        "free_dbc": {name: (10 * np.log10(np.maximum(free[name], 1e-300) / 2)).tolist() for name in SOURCES},
        "locked_dbc": {name: (10 * np.log10(np.maximum(output[name], 1e-300) / 2)).tolist() for name in SOURCES},
        "figures": {name: value for name, value in result.items()},
        "source_figures": found.get("figures", {}),
    }
    (folder / "budget.json").write_text(json.dumps(record, indent=1) + "\n")
    return result
