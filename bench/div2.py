#!/usr/bin/env python3
"""The CML divide-by-two at one corner, clocked at the level of the DCO's own tank."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bbpd_offset  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402

TANK_BAND = 36              # the loop's lock band lies at 35 to 37 over the corners
TANK_HALVES = 64            # mid fine code
TANK_STOP = 7e-9
TANK_SETTLED = 3e-9         # the kick starts the tank near its amplitude, which holds within 1 mV from 2 ns
RELEASE = 0.5e-9            # div_rstn rises
TANK = ["v(tp)", "v(tn)"]
OUTPUTS = ["v(ip)", "v(in)", "v(qp)", "v(qn)"]
TAILS = ["v(xdiv2.ti)", "v(xdiv2.tq)"]

SWEEP_GHZ = [3.4, 3.7, 4.0, 4.3, 4.6, 4.9, 5.2, 5.5]
SWEEP_CYCLES = 40           # input cycles a point, judged over cycles 12 to 36
SWING_GHZ = [4.0, 4.9]
# The tank holds about 1.6 pF across its nodes and a bank to ground, under 25 ohm at the
# divider's kickback near twice the clock, so 50 ohm is a weaker drive than the tank's own.
# The clock gates take a few percent of the amplitude through it, which the sweep prints.
SOURCE_OHMS = 50
PARK_HIGH, PARK_LOW = 1.05, 0.15    # clock parked at the typical tank's peaks for the hold point
STRAP_STEP = 1e-3
PUSH = 10e-6

CORE_WIRES = [
    "ctp tp 0 6f         $ wire estimate: tank to div2 clock pair, 60 um of M5",
    "ctn tn 0 6f         $ wire estimate: tank to div2 clock pair, 60 um of M5",
]
DIVIDER_WIRES = [
    "cip ip 0 2f         $ wire estimate: div2 to c2c, 20 um",
    "cin in 0 2f         $ wire estimate: div2 to c2c, 20 um",
    "cqp qp 0 2f         $ wire estimate: div2 to c2c, 20 um",
    "cqn qn 0 2f         $ wire estimate: div2 to c2c, 20 um",
    "cck16 ck16 0 3f     $ wire estimate: c2c to tspc16, 30 um",
    "cckout ck_out 0 3f  $ wire estimate: c2c to obuf, 30 um",
    "cfdiv fdiv 0 8f     $ wire estimate: tspc16 to bbpd and the logic's counter, 80 um",
    "cfdivb fdivb 0 5f   $ wire estimate: tspc16 to bbpd, 50 um",
    "cdetp fdiv 0 8f     $ bbpd input inverter, 3.6 um of gate",
    "cdetn fdivb 0 8f    $ bbpd input inverter, 3.6 um of gate",
    "ccount fdiv 0 3f    $ counter flop clock pin",
    "cload clk_out 0 100f",
]


class Div2Error(Exception):
    pass


def label(ghz):
    return f"{ghz:.1f}".replace(".", "g")


# TANK RUN

def dco_instance():
    words = ["xdco", "tp", "tn"] + loop.BANDS + loop.FINES + ["half", "prop", "idco", "dco_en", "vdd", "0", "dco"]
    return ["xdco " + " ".join(words[1:40]), "+ " + " ".join(words[40:])]


def tank_deck(run):
    """The core's blocks less refbuf and bbpd, which this bench's cells leave out, so the core that
    deck_head includes is not instantiated."""
    vdd = run["vdd"]
    lines = loop.deck_head(run, f"doglock div2 bench tank at band {TANK_BAND}", []) + [f"vdd vdd 0 {vdd}"]
    # tspc16 is held in reset through the operating point and released at RELEASE, as the logic
    # realigns it. Released, its first stage and the converter close a loop of high gain whose DC
    # point Newton did not find at ss and -40 C.
    codes = loop.fixed_codes(vdd, [(0.0, TANK_BAND, TANK_HALVES)])
    reset = f"vcode_div_rstn div_rstn_drive 0 pwl(0 0 {RELEASE:.3g} 0 {RELEASE + loop.EDGE:.3g} {vdd})"
    codes = [reset if line.startswith("vcode_div_rstn ") else line for line in codes]
    if reset not in codes:
        raise Div2Error("the code lines hold no div_rstn source")
    lines += ["* CODES AND ENABLES"] + codes
    lines += [
        "* BLOCKS AS IN THE CORE",
        "xbias vbn idco bias_en vdd 0 bias",
        "cvbn vbn 0 10f      $ wire estimate: bias line to three tails, 100 um",
        "cidco idco 0 5f     $ wire estimate: bias to dco tail mirror, 50 um",
    ] + dco_instance() + [
        "xcoil tp tn 0 coil",
        "xdiv2 tp tn ip in qp qn vbn vdd 0 div2",
        "xc2c_q qp qn ck16 vbn vdd 0 c2c",
        "xtspc16 ck16 div_rstn fdiv fdivb vdd 0 tspc16",
        "xc2c_i ip in ck_out vbn vdd 0 c2c",
        "xobuf ck_out clk_out vdd 0 obuf",
    ] + CORE_WIRES + DIVIDER_WIRES
    lines += [
        f".option method=trap klu trtol={loop.TRTOL}",
        f".tran {loop.MAX_STEP:.3g} {TANK_STOP:.6g} 0 {loop.MAX_STEP:.3g}",
        "* differential kick, as the loop's runs start",
        ".ic v(tp)=0.9 v(tn)=0.3",
    ]
    return lines + loop.control(TANK + OUTPUTS + TAILS, "tank.raw")


def tank_run(run):
    loop.ngspice(run["dir"], "tank", "\n".join(tank_deck(run)) + "\n")
    wave = measure.read_raw(run["dir"] / "tank.raw")
    time = wave["time"]
    if time[-1] < TANK_STOP * (1 - 1e-6):
        raise Div2Error(f"the tank run stopped at {time[-1]:g} s")
    levels = measure.tank_levels(time, wave["v(tp)"], wave["v(tn)"], TANK_SETTLED, TANK_STOP)
    frequency = levels["frequency"]
    cycles = measure.whole_cycles(time, wave["v(tp)"] - wave["v(tn)"], TANK_SETTLED, TANK_STOP)
    # Two tank cycles are one divider period, so the swing is read over whole pairs of cycles.
    pairs = (cycles.size - 1) // 2
    start, stop = cycles[0], cycles[0] + 2 * pairs / frequency
    swings, divides = {}, {}
    for side, (positive, negative) in (("i", OUTPUTS[:2]), ("q", OUTPUTS[2:])):
        differential = wave[positive] - wave[negative]
        swings[side] = measure.differential_swing(time, differential, 2 / frequency, start, stop)
        first = int(np.ceil(TANK_SETTLED * frequency))
        last = int(np.floor(TANK_STOP * frequency)) - 2
        divides[side] = measure.divides_by_two(time, differential, frequency, first, last)
    tails = {side: measure.mean_over(time, wave[name], start, stop) for side, name in zip("iq", TAILS)}
    return levels, swings, divides, tails


# SWEEP AND HOLD POINT

def sweep_deck(run, common, amplitude):
    vdd = run["vdd"]
    lines = loop.deck_head(run, "doglock div2 bench sweep and hold point", []) + [
        ".include sg13g2_stdcell.spice",
        f".param fin=4e9 vcm={common:.4f} vamp={amplitude:.4f} ckp0={{vcm}} ckn0={{vcm}}",
        f".param rstrapi=1e12 rstrapq=1e12 vstrapi=0 vstrapq=0 ipushi=0 ipushq=0 rstn_level={vdd}",
        ".options method=trap klu rshunt=1e9",
        "* SUPPLIES",
        "* div2 has a source of its own, so that its tail current can be read.",
        f"vsup vdd 0 {vdd}",
        f"vsupdiv vdddiv 0 {vdd}",
        "* BIAS",
        f"ven en_logic 0 {vdd}",
        "xenable en en_logic vdd 0 sg13g2_buf_1       $ bias_en from the logic",
        "xbias vbn idco en vdd 0 bias",
        "cvbn vbn 0 10f      $ wire estimate: bias line to three tails, 100 um",
        "cidco idco 0 5f     $ wire estimate: bias to dco tail mirror, 50 um",
        "* The dco's reference diode. Its filter and the tail's gate behind it carry no current at DC",
        "* and, behind the filter's 16 us time constant, do not move idco within a run.",
        "xdcoref idco idco 0 0 sg13_lv_nmos w=20u l=1.0u",
        "* CLOCK AT THE TANK'S OWN LEVEL",
        "vckp ckps 0 sin({ckp0} {vamp} {fin} 0 0 0)",
        "vckn ckns 0 sin({ckn0} {vamp} {fin} 0 0 180)",
        f"rckp ckps tp {SOURCE_OHMS}",
        f"rckn ckns tn {SOURCE_OHMS}",
    ] + CORE_WIRES + [
        "xdiv2 tp tn ip in qp qn vbn vdddiv 0 div2",
        "xc2c_i ip in ck_out vbn vdd 0 c2c",
        "xobuf ck_out clk_out vdd 0 obuf",
        "xc2c_q qp qn ck16 vbn vdd 0 c2c",
        "vrstn rstn_logic 0 {rstn_level}",
        "xrstn div_rstn rstn_logic vdd 0 sg13g2_buf_1  $ div_rstn from the logic",
        "xtspc16 ck16 div_rstn fdiv fdivb vdd 0 tspc16",
    ] + DIVIDER_WIRES + [
        "* HOLD-POINT PROBES, OPEN DURING THE SWEEP",
        "vstrapi ip xi {vstrapi}",
        "rstrapi xi in {rstrapi}",
        "vstrapq qp xq {vstrapq}",
        "rstrapq xq qn {rstrapq}",
        "ipushi 0 ip {ipushi}",
        "ipushq 0 qp {ipushq}",
        ".ic v(ip)=1.2 v(in)=0.85 v(qp)=1.2 v(qn)=0.85",
        "* The slicing inverters of c2c sit at their own threshold at DC, and a hint near mid-supply",
        "* got the operating point of every mismatch sample through.",
        ".nodeset v(xc2c_i.ga)=0.6 v(xc2c_i.gb)=0.6 v(xc2c_i.ia)=0.6 v(xc2c_i.ib)=0.6",
        "+ v(xc2c_q.ga)=0.6 v(xc2c_q.gb)=0.6 v(xc2c_q.ia)=0.6 v(xc2c_q.ib)=0.6",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "set numdgt=10",
        "* INPUT SWEEP",
        "save " + " ".join(OUTPUTS + TANK),
    ]
    for ghz in SWEEP_GHZ:
        period = 1 / (ghz * 1e9)
        lines += [
            f"alterparam fin = {ghz * 1e9:.6g}",
            "reset",
            f"tran {period / 40:.6g} {SWEEP_CYCLES * period:.6g} 0 {period / 50:.6g}",
            f"write sweep_{label(ghz)}.raw " + " ".join(OUTPUTS + TANK),
            "destroy all",
        ]
    # Each latch in turn holds, with the clock parked and its outputs strapped through 10 mohm,
    # which pins the balanced point. tspc16 is held in reset: with the clock parked the
    # converter's output rests at its own threshold, and tspc16's first stage, which feeds its
    # output back as data, closes an inverting loop whose DC point Newton did not find at ss and
    # -40 C. No DC path joins tspc16 to div2 or the bias.
    lines += ["* HOLD POINT", "save all", "alterparam rstn_level = 0", "alterparam vamp = 0"]
    for side, (high, low) in (("i", ("ckn0", "ckp0")), ("q", ("ckp0", "ckn0"))):
        lines += [
            f"alterparam {high} = {PARK_HIGH}",
            f"alterparam {low} = {PARK_LOW}",
            f"alterparam rstrap{side} = 10m",
            "reset",
            "op",
            f"let {side}_balanced = (v({side}p) + v({side}n))/2",
            f"let {side}_iss = -i(vsupdiv)/2",
            f"let {side}_vbn = v(vbn)",
            f"print {side}_balanced {side}_iss {side}_vbn",
        ]
        for name, value in (("plus", STRAP_STEP), ("minus", -STRAP_STEP)):
            lines += [f"alterparam vstrap{side} = {value:g}", "reset", "op",
                      f"let {side}_{name} = i(vstrap{side})", f"print {side}_{name}"]
        lines += [
            f"alterparam vstrap{side} = 0",
            f"alterparam ipush{side} = {PUSH:g}",
            "reset",
            "op",
            f"let {side}_pushed = (v({side}p) + v({side}n))/2",
            f"print {side}_pushed",
            f"alterparam rstrap{side} = 1e12",
            f"alterparam ipush{side} = 0",
        ]
    return lines + ["quit", ".endc", ".end"]


def sweep_run(run, common, amplitude):
    folder = run["dir"]
    loop.ngspice(folder, "sweep", "\n".join(sweep_deck(run, common, amplitude)) + "\n", watch=True,
                 report=bbpd_offset.progress)
    points = {}
    for ghz in SWEEP_GHZ:
        frequency = ghz * 1e9
        wave = measure.read_raw(folder / f"sweep_{label(ghz)}.raw")
        time = wave["time"]
        if time[-1] < SWEEP_CYCLES / frequency * (1 - 1e-6):
            raise Div2Error(f"the {ghz} GHz point stopped at {time[-1]:g} s")
        point = {}
        for side, (positive, negative) in (("i", OUTPUTS[:2]), ("q", OUTPUTS[2:])):
            differential = wave[positive] - wave[negative]
            point[f"divides_{side}"] = measure.divides_by_two(time, differential, frequency)
            point[f"swing_{side}"] = measure.differential_swing(time, differential, 2 / frequency, 12 / frequency,
                                                                36 / frequency)
        clock = measure.tank_levels(time, wave["v(tp)"], wave["v(tn)"], 12 / frequency, 36 / frequency)
        point["clock"] = (clock["amplitude_positive"] + clock["amplitude_negative"]) / 2
        points[ghz] = point
    names = [f"{side}_{name}" for side in "iq" for name in ("balanced", "iss", "vbn", "plus", "minus", "pushed")]
    values = measure.printed((folder / "sweep.log").read_text(errors="replace"), names)
    holds = {}
    for side in "iq":
        hold = measure.hold_point(values[f"{side}_balanced"], values[f"{side}_plus"], values[f"{side}_minus"],
                                  values[f"{side}_pushed"], run["vdd"], STRAP_STEP, PUSH)
        hold.update(iss=values[f"{side}_iss"], vbn=values[f"{side}_vbn"])
        holds[side] = hold
    return points, holds


def main():
    run = loop.corner()
    loop.spiceinit(run["dir"])

    # TANK
    levels, swings, divides, tails = tank_run(run)
    common = levels["common_mode"]
    amplitude = (levels["amplitude_positive"] + levels["amplitude_negative"]) / 2
    print(f"tank_f_ghz = {levels['frequency'] / 1e9:.4f}")
    print(f"tank_cm_v = {common:.4f}")
    print(f"tank_amp_v = {amplitude:.4f}")
    print(f"tank_amp_tp_v = {levels['amplitude_positive']:.4f}")
    print(f"tank_amp_tn_v = {levels['amplitude_negative']:.4f}")
    for side in "iq":
        print(f"swing_{side}_tank_mv = {swings[side] * 1e3:.1f}")
        print(f"divides_{side}_tank = {int(divides[side])}")
        print(f"tail_{side}_v = {tails[side]:.4f}")

    # SWEEP
    points, holds = sweep_run(run, common, amplitude)
    for ghz, point in points.items():
        verdict = "divides" if point["divides_i"] and point["divides_q"] else "fails"
        print(f"sweep {ghz:.1f} GHz: {verdict}, swing i {point['swing_i'] * 1e3:.1f} mV, q {point['swing_q'] * 1e3:.1f} mV, "
              f"clock {point['clock'] * 1e3:.1f} mV a side")
    for ghz in SWING_GHZ:
        for side in "iq":
            print(f"swing_{side}_{label(ghz)}_mv = {points[ghz][f'swing_{side}'] * 1e3:.1f}")
    print(f"swing_op_4g0_mv = {min(points[4.0]['swing_i'], points[4.0]['swing_q']) * 1e3:.1f}")
    print(f"clock_amp_4g0_v = {points[4.0]['clock']:.4f}")
    verdicts = [points[ghz]["divides_i"] and points[ghz]["divides_q"] for ghz in SWEEP_GHZ]
    print(f"fmax_ghz = {measure.highest_dividing(np.array(SWEEP_GHZ), verdicts):.1f}")

    # HOLD POINT
    for side in "iq":
        hold = holds[side]
        print(f"latch {side} at its hold point")
        print(f"regen_gain = {hold['gain']:.4f}")
        print(f"swing_mv = {hold['swing'] * 1e3:.2f}")
        print(f"iss_ua = {hold['iss'] * 1e6:.1f}")
        print(f"vbn_mv = {hold['vbn'] * 1e3:.1f}")

    loop.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (Div2Error, loop.LoopError, measure.MeasureError) as error:
        print(f"div2: {error}", file=sys.stderr)
        sys.exit(1)
