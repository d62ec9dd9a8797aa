#!/usr/bin/env python3
"""Switching point of the bang-bang detector between its own drivers: clk_ref from the reference
buffer, fdiv and fdivb from tspc16 clocked through a converter, the phase sweeping slowly."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402

# A 2 GHz converter input a little fast, so that fdiv moves 0.5 ps a reference cycle early.
CLOCK_HZ = 2.000125e9
CML_COMMON = 1.0            # div2's output common mode and swing at typical
CML_PEAK = 0.175
CML_OHMS = 280              # div2's load resistor, the source impedance the converter sees
IDCO_OHMS = 5000            # the DCO tail mirror's diode, 89 uA at about 0.45 V
PROBE = 60e-9
START_ERROR = 18e-12
CYCLES = 64
DECISION_WAIT = 3e-9        # early is read this long after the clk_ref edge


def deck(run, name, delay, stop, preset=None, clock_hz=None, clock_delay=0.0, watch=False, saved=(), start_high=False):
    """clock_hz and clock_delay set the converter input's frequency and start, watch prints
    progress lines, and saved adds signals to the raw file. With start_high the reference source
    starts high and its first edge, at delay, falls."""
    vdd = run["vdd"]
    clock_hz = clock_hz or CLOCK_HZ
    lines = [
        f"doglock bbpd offset {name}",
        f".include {run['header']}",
        f".include {run['netlist']}",
        ".include sg13g2_stdcell.spice",
        f"vdd vdd 0 {vdd}",
        "* reference: 0 to vdd square, 300 ps edges, through 50 ohm",
        f"vref ref_source 0 pulse({vdd} 0 {delay:.6g} 300p 300p 3.7n 8n)" if start_high else
        f"vref ref_source 0 pulse(0 {vdd} {delay:.6g} 300p 300p 3.7n 8n)",
        "rref ref_source ref_in 50",
        "xrefbuf ref_in clk_ref vdd 0 refbuf",
        "* converter input as div2 drives it",
        f"vckp qp_source 0 sin({CML_COMMON} {CML_PEAK} {clock_hz} {clock_delay:.6g})",
        f"vckn qn_source 0 sin({CML_COMMON} {-CML_PEAK} {clock_hz} {clock_delay:.6g})",
        f"rckp qp_source qp {CML_OHMS}",
        f"rckn qn_source qn {CML_OHMS}",
        "cqp qp 0 2f         $ wire estimate: div2 to c2c, 20 um",
        "cqn qn 0 2f         $ wire estimate: div2 to c2c, 20 um",
        "* bias with its enable through a kit buffer and the DCO mirror's diode as its idco load",
        f"ven en_drive 0 {vdd}",
        "xenable en en_drive vdd 0 sg13g2_buf_1",
        "xbias vbn idco en vdd 0 bias",
        f"ridco idco 0 {IDCO_OHMS}",
        "cvbn vbn 0 10f      $ wire estimate: bias line to three tails, 100 um",
        "xc2c qp qn ck16 vbn vdd 0 c2c",
        "cck16 ck16 0 3f     $ wire estimate: c2c to tspc16, 30 um",
        "* tspc16 is held in reset through the operating point and released through a kit buffer,",
        "* as the logic drives div_rstn: running from its first stage with the converter's output at",
        "* rest, it gave Newton no operating point at fast",
        f"vrstn rstn_logic 0 pwl(0 0 0.2n 0 0.23n {vdd})",
        "xrstn rstn rstn_logic vdd 0 sg13g2_buf_1",
        "xtspc16 ck16 rstn fdiv fdivb vdd 0 tspc16",
        "cfdiv fdiv 0 8f     $ wire estimate: tspc16 to bbpd and the logic's counter, 80 um",
        "cfdivb fdivb 0 5f   $ wire estimate: tspc16 to bbpd, 50 um",
        "ccount fdiv 0 3f",
        "cclkroot clk_ref 0 20f",
        "cref clk_ref 0 5f   $ wire estimate: refbuf to bbpd, 50 um",
        "xbbpd clk_ref fdiv fdivb early late vdd 0 bbpd",
        "cearly early 0 3f",
        f".option method=trap klu trtol={loop.TRTOL}",
        # The converter's slicing inverters sit at their own threshold at DC, and a hint there
        # keeps the operating point where the duty and div2 decks find it.
        f".nodeset v(xc2c.ga)={vdd / 2:.4g} v(xc2c.gb)={vdd / 2:.4g} v(xc2c.ia)={vdd / 2:.4g} v(xc2c.ib)={vdd / 2:.4g}",
        f".tran {loop.MAX_STEP:.3g} {stop:.6g} 0 {loop.MAX_STEP:.3g}",
    ]
    # The buffer's coupling node settles with a 100 ns time constant, so it starts where a 50%
    # square holds it: its own threshold, read at the operating point, less half the supply.
    if preset is not None:
        lines.append(f".ic v(xrefbuf.a)={preset:.4f}")
    lines += loop.control(["v(clk_ref)", "v(fdiv)", "v(early)", "v(xrefbuf.a)"] + list(saved), f"{name}.raw")
    cpu = loop.ngspice(run["dir"], name, "\n".join(lines) + "\n", watch=watch, report=progress if watch else None)
    wave = measure.read_raw(run["dir"] / f"{name}.raw")
    reference = measure.crossings(wave["time"], wave["v(clk_ref)"], vdd / 2)
    feedback = measure.crossings(wave["time"], wave["v(fdiv)"], vdd / 2)
    return cpu, wave, reference, feedback


def progress(folder, name, pid):
    """Progress line of a sweep, which has no logic log: the CPU time so far."""
    print(f"progress {name}: {loop.cpu_seconds(pid) / 60:.1f} CPU min", flush=True)


def main():
    run = loop.corner()
    loop.spiceinit(run["dir"])

    cpu_start, wave, _, _ = deck(run, "start", loop.FIRST_REFERENCE_EDGE, 20e-12)
    preset = float(wave["v(xrefbuf.a)"][0]) - run["vdd"] / 2
    cpu_probe, _, reference, feedback = deck(run, "probe", loop.FIRST_REFERENCE_EDGE, PROBE, preset)
    if reference.size < 2 or feedback.size < 4:
        raise loop.LoopError("the probe run gave too few clk_ref or fdiv edges")
    period = float(np.mean(np.diff(feedback[1:])))

    # Place the reference so that the error starts at START_ERROR and runs down through zero. The
    # reference source starts as early as the probe's, because the buffer's coupling node drifts
    # while it waits.
    lead = reference[0] - loop.FIRST_REFERENCE_EDGE
    starts = feedback[1:] + 3 * period - 3 / loop.REFERENCE_HZ - START_ERROR - lead
    delay = float(starts[starts >= loop.FIRST_REFERENCE_EDGE][0])
    stop = delay + lead + (CYCLES + 0.5) / loop.REFERENCE_HZ
    cpu_sweep, wave, reference, feedback = deck(run, "sweep", delay, stop, preset, watch=True)

    errors = measure.phase_errors(reference, feedback)
    moments = reference + DECISION_WAIT
    kept = moments < wave["time"][-1]
    early = np.interp(moments[kept], wave["time"], wave["v(early)"])
    threshold, gap = measure.decision_threshold(errors[kept], (early > run["vdd"] / 2).astype(int))

    print(f"offset_ps = {threshold * 1e12:.2f}")
    print(f"resolution_ps = {gap * 1e12:.2f}")
    print(f"swept_from_ps = {errors[kept][0] * 1e12:.2f}")
    print(f"swept_to_ps = {errors[kept][-1] * 1e12:.2f}")
    print(f"cpu_min = {(cpu_start + cpu_probe + cpu_sweep) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (loop.LoopError, measure.MeasureError) as error:
        print(f"bbpd_offset: {error}", file=sys.stderr)
        sys.exit(1)
