.subckt c2c inp inn out vbn vdd vss

* INPUT PAIR
xm1 a inp tail vss sg13_lv_nmos w=4u l=0.13u          $ at 270 mV it swings 83 to 96% of its swing at 400 mV; 0.2 points of duty sigma at slow_cold
xm2 b inn tail vss sg13_lv_nmos w=4u l=0.13u
xmt tail vbn vss vss sg13_lv_nmos w=7.5u l=0.5u       $ 150 uA, 3 bias units
xra vdd a vss rppd w=0.5u l=6.33u                     $ 3.35 kohm, 0.5 V at DC; a still swings 0.25 V at 2 GHz at slow_cold
xrb vdd b vss rppd w=0.5u l=6.33u

* COUPLING
xca a ga cap_cmim w=8u l=8u                           $ 97 fF, about four times the slicer gate
xcb b gb cap_cmim w=8u l=8u

* SELF-BIASED INVERTERS
* Each inverter is held at its own threshold by a feedback resistor, so the coupled signal is
* sliced at its mean and the slicing point follows the corner. At ss, -40 C and 1.14 V both
* devices sit near threshold at that point, and the edge they give the restoring inverter sets
* how far the later stages' mismatch moves the duty, so the slicer is twice the restoring NMOS.
xna ia ga vss vss sg13_lv_nmos w=4u l=0.26u           $ long for matching; twice the restoring NMOS for its edge at slow_cold
xpa ia ga vdd vdd sg13_lv_pmos w=4u l=0.13u           $ 0.13 um, so the restoring PMOS at 0.2 um gains on it at -40 C
xrfa ia ga vss rhigh w=0.5u l=6u                      $ 20 kohm (29 kohm at slow_cold), coupling settled 6 ns after start
xnb ib gb vss vss sg13_lv_nmos w=4u l=0.26u
xpb ib gb vdd vdd sg13_lv_pmos w=4u l=0.13u
xrfb ib gb vss rhigh w=0.5u l=6u

* RESTORING INVERTERS
* The input pair and the slicer leave the duty about a point lower at slow_cold than at typical.
* The restoring PMOS is drawn at 0.2 um, where the halo leaves it stronger against the slicer's
* 0.13 um PMOS at -40 C than at the other corners, which cancels that shift.
xnja ja ia vss vss sg13_lv_nmos w=2u l=0.26u          $ long for matching, as in the slicer
xpja ja ia vdd vdd sg13_lv_pmos w=3.35u l=0.2u        $ 0.2 um against the slicer's skew at slow_cold; the width centres the duty
xnjb jb ib vss vss sg13_lv_nmos w=2u l=0.26u
xpjb jb ib vdd vdd sg13_lv_pmos w=3.35u l=0.2u

* CROSS-COUPLED PAIR
* A weak latch ties the two halves together, so both edges of ja are set by the
* crossing of the pair rather than by one inverter's threshold. It also cancels the input
* pair's even-order error, which one half alone turned into 0.7 points of duty spread.
xnxa ja jb vss vss sg13_lv_nmos w=0.3u l=0.13u
xpxa ja jb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnxb jb ja vss vss sg13_lv_nmos w=0.3u l=0.13u
xpxb jb ja vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* OUTPUT DRIVER
xno out ja vss vss sg13_lv_nmos w=1.2u l=0.13u        $ twice this gave only 57/53 ps into tspc16 at slow for 64 uW more
xpo out ja vdd vdd sg13_lv_pmos w=2.4u l=0.13u        $ twice the NMOS for equal edges
xnd outb jb vss vss sg13_lv_nmos w=1.2u l=0.13u       $ twin, loads jb as out loads ja
xpd outb jb vdd vdd sg13_lv_pmos w=2.4u l=0.13u
.ends c2c
