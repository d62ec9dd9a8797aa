.subckt bbpd ck inp inn early late vdd vss

* DATA DELAY
* Two inverters on each input delay the data by the latch's own aperture delay, so the decision
* flips with fdiv at the 50% crossing of ck. The decision follows the falling input, which the
* first inverter's high threshold sees early. The tail width then trims the aperture. Sized
* between the reference buffer and tspc16 as they drive it in the loop (make offset), not on
* stand-in edges, which had left the switching point 10 ps early there.
xbp1 ip inp vdd vdd sg13_lv_pmos w=2.4u l=0.13u   ; twice the NMOS, threshold above mid-supply
xbn1 ip inp vss vss sg13_lv_nmos w=1.2u l=0.13u
xbp2 dp ip vdd vdd sg13_lv_pmos w=1.2u l=0.13u    ; sharp edge into the input pair
xbn2 dp ip vss vss sg13_lv_nmos w=0.6u l=0.13u
xbp3 in inn vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xbn3 in inn vss vss sg13_lv_nmos w=1.2u l=0.13u
xbp4 dn in vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xbn4 dn in vss vss sg13_lv_nmos w=0.6u l=0.13u

* STRONGARM LATCH
xtail tail ck vss vss sg13_lv_nmos w=1.6u l=0.13u ; trims the aperture delay, about 2 ps a 0.4 um
xin1 x1 dp tail vss sg13_lv_nmos w=2u l=0.13u
xin2 x2 dn tail vss sg13_lv_nmos w=2u l=0.13u
* The input pair swaps within the aperture when fdiv moves at the ck edge, which can strand the
* half-discharged side with its input off. The switch gives both sides a path to the tail, so the
* latch always regenerates to full swing.
xsw x1 ck x2 vss sg13_lv_nmos w=1u l=0.13u        ; half the input device, keeps most of the gain
xcn1 o1 o2 x1 vss sg13_lv_nmos w=1u l=0.13u
xcn2 o2 o1 x2 vss sg13_lv_nmos w=1u l=0.13u
xcp1 o1 o2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xcp2 o2 o1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpo1 o1 ck vdd vdd sg13_lv_pmos w=1u l=0.13u
xpo2 o2 ck vdd vdd sg13_lv_pmos w=1u l=0.13u
xpx1 x1 ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u    ; resets the x nodes, no memory of the last decision
xpx2 x2 ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* NAND SR LATCH
* o1 and o2 drive the bottom of each NMOS stack, so their load does not depend on the state held.
* With them on top the held state shifted the switching point by 4 ps.
xsp1 early o1 vdd vdd sg13_lv_pmos w=1u l=0.13u   ; drives a flop input and wire
xsp2 early late vdd vdd sg13_lv_pmos w=1u l=0.13u
xsn1 early late s1 vss sg13_lv_nmos w=1u l=0.13u
xsn2 s1 o1 vss vss sg13_lv_nmos w=1u l=0.13u
xrp1 late o2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xrp2 late early vdd vdd sg13_lv_pmos w=1u l=0.13u
xrn1 late early r1 vss sg13_lv_nmos w=1u l=0.13u
xrn2 r1 o2 vss vss sg13_lv_nmos w=1u l=0.13u
.ends bbpd
