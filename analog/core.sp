* Level above the leaf blocks. The coil sits here, beside the dco, so that it stays
* outside every drawn cell. The logic is outside this netlist.
.subckt core ref_in clk_out early late fdiv fdivb clk_ref band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63 half prop bias_en dco_en div_rstn vdd vss

* REFERENCE PATH
xrefbuf ref_in clk_ref vdd vss refbuf
xbbpd clk_ref fdiv fdivb early late vdd vss bbpd

* BIAS
xbias vbn idco bias_en vdd vss bias

* OSCILLATOR
xdco tp tn band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63 half prop idco dco_en vdd vss dco
xcoil tp tn vss coil

* DIVIDERS
xdiv2 tp tn ip in qp qn vbn vdd vss div2
xc2c_q qp qn ck16 vbn vdd vss c2c
xtspc16 ck16 div_rstn fdiv fdivb vdd vss tspc16

* OUTPUT
xc2c_i ip in ck_out vbn vdd vss c2c
xobuf ck_out clk_out vdd vss obuf

* DECOUPLING
* 448 pF of thin-oxide MOS capacitance (12.7 fF/um2 at 1.2 V, 35,200 um2 of gate). The bulk
* 407 pF sits behind 1.6 ohm of rsil, which damps its resonance with a 1 nH supply lead, so the
* pin's impedance peaks near 2 ohm between 250 and 600 MHz, well above 125 MHz. The 41 pF
* without a resistor holds the supply at the dividers' rates. The gates leak about 15 uA in all.
xrdec vdd decap vss rsil w=50u l=10u b=0
xcdec vss decap vss vss sg13_lv_nmos w=10u l=4u m=800
xcdechf vss vdd vss vss sg13_lv_nmos w=10u l=4u m=80

* WIRE ESTIMATES
ctp tp vss 6f        $ wire estimate: tank to div2 clock pair, 60 um of M5
ctn tn vss 6f        $ wire estimate: tank to div2 clock pair, 60 um of M5
cip ip vss 2f        $ wire estimate: div2 to c2c, 20 um
cin in vss 2f        $ wire estimate: div2 to c2c, 20 um
cqp qp vss 2f        $ wire estimate: div2 to c2c, 20 um
cqn qn vss 2f        $ wire estimate: div2 to c2c, 20 um
cck16 ck16 vss 3f    $ wire estimate: c2c to tspc16, 30 um
cckout ck_out vss 3f $ wire estimate: c2c to obuf, 30 um
cfdiv fdiv vss 8f    $ wire estimate: tspc16 to bbpd and the logic's counter, 80 um
cfdivb fdivb vss 5f  $ wire estimate: tspc16 to bbpd, 50 um
cref clk_ref vss 5f  $ wire estimate: refbuf to bbpd, 50 um
cvbn vbn vss 10f     $ wire estimate: bias line to three tails, 100 um
cidco idco vss 5f    $ wire estimate: bias to dco tail mirror, 50 um
.ends core
