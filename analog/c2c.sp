.subckt c2c inp inn out vbn vdd vss

* INPUT PAIR
xm1 a inp tail vss sg13_lv_nmos w=2u l=0.13u          $ fully steered by 270 mV per side
xm2 b inn tail vss sg13_lv_nmos w=2u l=0.13u
xmt tail vbn vss vss sg13_lv_nmos w=5u l=0.5u         $ 100 uA, 2.5 bias units
xra vdd a vss rppd w=0.5u l=9.5u                      $ 5 kohm, 0.5 V swing
xrb vdd b vss rppd w=0.5u l=9.5u

* COUPLING
xca a ga cap_cmim w=5u l=5u                           $ 37 fF, about eight times the inverter gate
xcb b gb cap_cmim w=5u l=5u

* SELF-BIASED INVERTERS
* Each inverter is held at its own threshold by a 100 kohm feedback resistor, so the
* coupled signal is sliced at its mean and the slicing point follows the corner.
xna ia ga vss vss sg13_lv_nmos w=1u l=0.13u
xpa ia ga vdd vdd sg13_lv_pmos w=2u l=0.13u
xrfa ia ga vss rhigh w=0.5u l=34u
xnb ib gb vss vss sg13_lv_nmos w=1u l=0.13u
xpb ib gb vdd vdd sg13_lv_pmos w=2u l=0.13u
xrfb ib gb vss rhigh w=0.5u l=34u

* RESTORING INVERTERS
xnja ja ia vss vss sg13_lv_nmos w=1u l=0.13u
xpja ja ia vdd vdd sg13_lv_pmos w=2u l=0.13u
xnjb jb ib vss vss sg13_lv_nmos w=1u l=0.13u
xpjb jb ib vdd vdd sg13_lv_pmos w=2u l=0.13u

* CROSS-COUPLED PAIR
* A weak latch ties the two halves together, so both edges of ja are set by the
* crossing of the pair rather than by one inverter's threshold.
xnxa ja jb vss vss sg13_lv_nmos w=0.3u l=0.13u
xpxa ja jb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnxb jb ja vss vss sg13_lv_nmos w=0.3u l=0.13u
xpxb jb ja vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* OUTPUT DRIVER
xno out ja vss vss sg13_lv_nmos w=1.2u l=0.13u        $ edges under 40 ps into the obuf input at slow
xpo out ja vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xnd outb jb vss vss sg13_lv_nmos w=1.2u l=0.13u       $ twin, loads jb as out loads ja
xpd outb jb vdd vdd sg13_lv_pmos w=2.4u l=0.13u
.ends c2c
