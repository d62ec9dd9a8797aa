.subckt c2c inp inn out vbn vdd vss

* INPUT PAIR
xm1 a inp tail vss sg13_lv_nmos w=2u l=0.13u          $ fully steered by 270 mV per side; its offset moves the duty under 0.1%
xm2 b inn tail vss sg13_lv_nmos w=2u l=0.13u
xmt tail vbn vss vss sg13_lv_nmos w=5u l=0.5u         $ 100 uA, 2.5 bias units
xra vdd a vss rppd w=0.5u l=9.5u                      $ 5 kohm, 0.5 V swing
xrb vdd b vss rppd w=0.5u l=9.5u

* COUPLING
xca a ga cap_cmim w=6u l=6u                           $ 53 fF, about four times the inverter gate
xcb b gb cap_cmim w=6u l=6u

* SELF-BIASED INVERTERS
* Each inverter is held at its own threshold by a 55 kohm feedback resistor, so the
* coupled signal is sliced at its mean and the slicing point follows the corner. A
* threshold offset of these inverters moves the duty about 0.3% for 10 mV, the most of any
* device in the path, so the NMOS, whose threshold scatters most, is drawn long.
xna ia ga vss vss sg13_lv_nmos w=2u l=0.26u           $ four times the area of 1u/0.13u for a threshold spread of half
xpa ia ga vdd vdd sg13_lv_pmos w=2u l=0.13u
xrfa ia ga vss rhigh w=0.5u l=17u                     $ 55 kohm, slicing point settled about 8 ns after start
xnb ib gb vss vss sg13_lv_nmos w=2u l=0.26u
xpb ib gb vdd vdd sg13_lv_pmos w=2u l=0.13u
xrfb ib gb vss rhigh w=0.5u l=17u

* RESTORING INVERTERS
xnja ja ia vss vss sg13_lv_nmos w=2u l=0.26u          $ long for matching, as in the first inverter
xpja ja ia vdd vdd sg13_lv_pmos w=2.1u l=0.13u        $ against the long NMOS, centres the duty at typical and slow
xnjb jb ib vss vss sg13_lv_nmos w=2u l=0.26u
xpjb jb ib vdd vdd sg13_lv_pmos w=2.1u l=0.13u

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
