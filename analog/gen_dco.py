#!/usr/bin/env python3
import argparse
import pathlib
import sys

FINE_UNITS = 64
BAND_BITS = 6
SWITCH_FINGERS = 4           # fingers of a unit switch
PULLUP = (0.25, 0.13)        # um, W and L of a unit's off-node pull-up
FINE_W = 0.15                # um, minimum width

DESIGN = {
    "nmos_w": 300, "nmos_ng": 60,          # um, cross-coupled NMOS pair
    "pmos_w": 270, "pmos_ng": 54,          # um, cross-coupled PMOS pair
    "ref_w": 20, "tail_l": 1.0,            # um, mirror finger
    "ratio": 24,                           # tail fingers a reference finger
    "tailcap_side": 25,                    # um, cap_cmim at the tail, 0.94 pF
    "filter_l": 62,                        # um of 0.5 um rhigh, 0.20 Mohm
    "filter_units": 32,                    # 40 um cap_cmim squares, 77 pF
    "timer_l": 1540,                       # um of 0.5 um rppd, 0.78 Mohm
    "unit_side": 4.28,                     # um, coarse unit cap_cmim, 28 fF
    "switch_finger": 16,                   # um, four fingers a unit switch
    "fine_l": 0.195,                       # um, gate of the half-size device
}

PAIRS = """\
* CROSS-COUPLED PAIRS
* The pairs set the tank's common mode between the tail and vdd, 0.71 V at slow, 0.79 V at
* typical and 0.86 V at fast, with about 0.39 V a side. Both are wide so that they run near
* threshold and leave the tail node above 0.3 V at slow. Their gate capacitance is the largest
* fixed part of the tank.
xmn1 tp tn tail vss sg13_lv_nmos w={nmos_w}u l=0.13u ng={nmos_ng}
xmn2 tn tp tail vss sg13_lv_nmos w={nmos_w}u l=0.13u ng={nmos_ng}
xmp1 tp tn vdd vdd sg13_lv_pmos w={pmos_w}u l=0.13u ng={pmos_ng}
xmp2 tn tp vdd vdd sg13_lv_pmos w={pmos_w}u l=0.13u ng={pmos_ng}
* The tail node carries the pairs' current at 2f0. This capacitor holds it within about 25 mV
* over the cycle, so the mirror stays out of triode at the bottom of each half cycle. A 3.8 pF
* capacitor held it within 10 mV but doubled the frequency error while the oscillation builds
* up, which put the closed loop's gear shift 32 cycles behind its model.
xctail tail vss cap_cmim w={tailcap_side}u l={tailcap_side}u

* TAIL MIRROR, 1:{ratio}
* Long fingers at 100 uA each, for output resistance and low flicker noise. Twice the width left
* the edge of saturation where it was and doubled the DCO's own pushing at the fast corner. The
* tail current follows idco, so it moves with the bias over the corners rather than with the tail
* voltage.
xmref idco idco vss vss sg13_lv_nmos w={ref_w}u l={tail_l}u          $ 100 uA in from the bias
xmtail tail ng vss vss sg13_lv_nmos w={tail_w}u l={tail_l}u ng={ratio}
* RC low-pass between the reference diode and the mirror gate, corner near 10 kHz. Without it the
* noise of the bias core and of the diode reaches the tail {ratio} times over. The capacitor is
* cap_cmim because a MOS capacitor's gate current would drop millivolts across the resistor.
* The tail device's gate-drain capacitance couples every move of the tail node's mean into ng,
* and the filter holds that charge for tens of microseconds. The capacitor is therefore about
* four times what the noise alone needs, with the resistor cut to keep the corner, so that a
* 0.14 V move of the tail node moves ng 0.3 to 0.6 mV rather than 1.1 to 2.1 mV.
xrf idco ng vss rhigh w=0.5u l={filter_l}u b=0
xcf ng vss cap_cmim w=40u l=40u m={filter_units}

* ENABLE AND FAST START
* en low grounds idco, clears the timer and closes xbyp, so ng follows idco to vss. After en
* rises, xbyp shorts the filter resistor until the timer crosses the inverter's threshold, 1.9 to
* 2.9 us later, so ng slews on the bias current and settles on the diode's 1/gm instead of on
* the 15 us filter. Nothing pulls ng itself to vss, because the leakage of a pull-down there
* drops across the filter resistor (11 nA at fast_hot).
* The timer resistor is rppd because rhigh's process spread and temperature coefficient spread
* the release threefold over the corners, which left the bcs crossings short of settling.
xmeni enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xmepi enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmoff idco enb vss vss sg13_lv_nmos w=2u l=0.13u           $ sinks the whole idco at 60 mV
xrt en timer vss rppd w=0.5u l={timer_l}u b=0
xct timer vss cap_cmim w=52u l=52u                         $ 4 pF, 3.2 us with xrt at typical
xmofft timer enb vss vss sg13_lv_nmos w=0.5u l=0.13u       $ near minimum, the timer has only to clear before en rises again
xinvp fast timer vdd vdd sg13_lv_pmos w=1u l=0.13u         $ threshold near vdd/2
xinvn fast timer vss vss sg13_lv_nmos w=0.5u l=0.13u
xbyp idco fast ng vss sg13_lv_nmos w=5u l=0.13u            $ a few hundred ohm on, under the diode's 1/gm

* COARSE BANK
* Unit cell, on each side: a 28 fF cap_cmim from the tank node to a switch node, a 64 um NMOS
* switch (four 16 um fingers) to vss, and a 0.25 um PMOS pull-up to vdd. Bit b is the unit with
* m=2^b on each of its devices, so every bit is exactly 2^b cells at every corner. The on switch
* gives the unit a Q of 155 at 4 GHz at typical (125 at slow_bcs, 165 at fast_wcs). Off, the
* switch junction leaves 15.6 fF of the unit in series at typical, a step of 12.5 fF a side.
* The switch was widened from 52 um until the band step at slow_cold left about 40% overlap
* with the fine range; a wider one pulls the top band at fast_hot toward 4.10 GHz.
* The pull-up holds the off switch node at vdd. Without it the charge that the switch injects at
* turn-off leaves the node below ground, where it recovers through subthreshold conduction over
* microseconds. Its 10 kohm sets the off node's recovery near 0.6 ns, and it is also what limits
* the off cell's Q (about 13 at typical): all 63 cells off load each tank node with 1.8 mS.
"""


def header(design, name="dco"):
    fine_ports = " ".join(f"fine{unit}" for unit in range(FINE_UNITS))
    return [
        "* Generated by analog/gen_dco.py; edit the script and run it again rather than this file.",
        f".subckt {name} tp tn band0 band1 band2 band3 band4 band5",
        f"+ {fine_ports}",
        "+ half prop idco en vdd vss",
        "",
    ] + PAIRS.format(tail_w=design["ratio"] * design["ref_w"], **design).splitlines()


def coarse_bit(bit, design, separate=False):
    side = design["unit_side"]
    units = 2 ** bit
    switch = f"w={design['switch_finger'] * SWITCH_FINGERS}u l=0.13u ng={SWITCH_FINGERS}"
    pullup = f"w={PULLUP[0]}u l={PULLUP[1]}u"
    lines = [f"* band{bit}, {units} unit{'s' if units > 1 else ''}"]
    if not separate:
        copies = f" m={units}" if units > 1 else ""
        for node in ("p", "n"):
            lines.append(f"xc{node}{bit} t{node} s{node}{bit} cap_cmim w={side}u l={side}u{copies}")
        for node in ("p", "n"):
            lines.append(f"xs{node}{bit} s{node}{bit} band{bit} vss vss sg13_lv_nmos {switch}{copies}")
        for node in ("p", "n"):
            lines.append(f"xu{node}{bit} s{node}{bit} band{bit} vdd vdd sg13_lv_pmos {pullup}{copies}")
        return lines
    for unit in range(units):
        for node in ("p", "n"):
            cell = f"s{node}{bit}_{unit}"
            lines.append(f"xc{node}{bit}_{unit} t{node} {cell} cap_cmim w={side}u l={side}u")
            lines.append(f"xs{node}{bit}_{unit} {cell} band{bit} vss vss sg13_lv_nmos {switch}")
            lines.append(f"xu{node}{bit}_{unit} {cell} band{bit} vdd vdd sg13_lv_pmos {pullup}")
    return lines


def fine_array(design):
    unit = f"w={FINE_W}u l={design['fine_l']}u"
    lines = [
        "* FINE ARRAY",
        "* MOS capacitors on the plain (quasi-static) card, gate on the tank, source and drain on the",
        "* code line, so a unit is large when its line is low. A low line leaves the channel inverted",
        "* over most of the cycle (threshold near 0.47 V at slow_cold against a common mode of 0.67 to",
        "* 0.90 V), a high one leaves it depleted over the whole cycle. Each unit is two copies (m=2) of",
        "* the half-size device. W stays minimum and L sets the step, about 0.26 MHz at 4 GHz at",
        "* typical. The rf card's non-quasi-static mode cost four times the CPU a device.",
    ]
    for line in range(FINE_UNITS):
        lines.append(f"xfp{line} fine{line} tp fine{line} vss sg13_lv_nmos {unit} m=2")
        lines.append(f"xfn{line} fine{line} tn fine{line} vss sg13_lv_nmos {unit} m=2")
    lines += [
        "",
        "* HALF-SIZE UNITS",
        "* One copy of the fine unit's device each, so they stay half a fine step at every corner.",
        "* half carries the integrator's first fractional bit, prop the tracking gear's proportional step.",
        f"xhalfp half tp half vss sg13_lv_nmos {unit}",
        f"xhalfn half tn half vss sg13_lv_nmos {unit}",
        f"xpropp prop tp prop vss sg13_lv_nmos {unit}",
        f"xpropn prop tn prop vss sg13_lv_nmos {unit}",
    ]
    return lines


def netlist(design=DESIGN, separate=False, name="dco"):
    lines = header(design, name)
    for bit in range(BAND_BITS):
        lines += coarse_bit(bit, design, separate)
    lines.append("")
    lines += fine_array(design)
    lines.append("")
    return "\n".join(lines) + f"\n.ends {name}\n"


def main(argv):
    parser = argparse.ArgumentParser(description="Writes the DCO netlist.")
    parser.add_argument("target", nargs="?", default=pathlib.Path(__file__).with_name("dco.sp"), type=pathlib.Path)
    parser.add_argument("--separate", metavar="FILE", type=pathlib.Path,
                        help="write the bank as separate unit cells, each with its own devices, to FILE instead")
    parser.add_argument("--name", default="dco", help="subcircuit name (default dco)")
    arguments = parser.parse_args(argv[1:])
    if arguments.separate:
        arguments.separate.write_text(netlist(separate=True, name=arguments.name))
    else:
        arguments.target.write_text(netlist(name=arguments.name))


if __name__ == "__main__":
    main(sys.argv)
