.subckt bias vbn idco en vdd vss

* ENABLE
* en low holds every PMOS gate at vdd and every NMOS gate and vbn at vss.
xep enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xen enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xoffp pg en vdd vdd sg13_lv_pmos w=1u l=0.13u
xoffpc pc en vdd vdd sg13_lv_pmos w=1u l=0.13u
xoffn ng enb vss vss sg13_lv_nmos w=1u l=0.13u
xoffnc nc enb vss vss sg13_lv_nmos w=1u l=0.13u
xoffv vbn enb vss vss sg13_lv_nmos w=2u l=0.13u

* CONSTANT-GM CORE
* The unit is 18.5 uA at typical, 4.6 uA a PMOS finger. xp1 and xp2 share one cascode gate line,
* so both sit at the same drain voltage at any supply, and xn2c holds xn2's drain while pg follows
* vdd. The core runs at a small drop on rs (0.1 V at typical), which multiplies any VGS error of
* xn2 into the current, so xn1 and xn2 are 2 um long against drain-induced barrier lowering.
xp1 a1 pg vdd vdd sg13_lv_pmos w=20u l=1u ng=4      ; wide, VSG under 0.55 V at slow_bcs
xp1c ng pc a1 vdd sg13_lv_pmos w=20u l=0.5u ng=4
xp2 a2 pg vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xp2c pg pc a2 vdd sg13_lv_pmos w=20u l=0.5u ng=4    ; wide-swing diode, pg on the cascode's drain
xn1 ng ng vss vss sg13_lv_nmos w=8u l=2u
xn2c pg nc b2 vss sg13_lv_nmos w=64u l=4u ng=8      ; long, its drain moves with vdd
xn2 b2 ng rs vss sg13_lv_nmos w=64u l=2u ng=16      ; K = 8, twice the drop on rs of K = 4
* rs is mostly rsil, whose positive temperature coefficient offsets part of the core's rise
* with temperature.
xrs rs rs2 vss rppd w=1u l=3u
xrs2 rs2 vss vss rsil w=0.5u l=350u                 ; 2.5 kohm

* CASCODE BIASES
* pc is a PMOS diode at about a fifth of the unit's current density, which leaves xp1, xp2 and
* the output mirrors 0.10 to 0.23 V across at 1.14 V. nc is a diode on a copy of the rs drop, so
* xn2 keeps 0.13 to 0.26 V across and xn2c 0.18 V at slow_bcs and 1.14 V.
xpcs pc ng vss vss sg13_lv_nmos w=2u l=2u           ; quarter of xn1, 4.6 uA
xpcd pc pc vdd vdd sg13_lv_pmos w=1u l=1u           ; 1/20 of the unit's W/L
xpnc anc pg vdd vdd sg13_lv_pmos w=5u l=1u          ; quarter unit
xpncc nc pc anc vdd sg13_lv_pmos w=5u l=0.5u
xncd nc nc rsc vss sg13_lv_nmos w=2u l=4u           ; eight times xn2c's current density
xrsc rsc rsc2 vss rppd w=1u l=12u                   ; four times rs at a quarter of its current
xrsc2 rsc2 vss vss rsil w=0.5u l=1400u

* START-UP
* sense stays high until the core carries current, and the kick devices pull both PMOS gate
* lines down meanwhile. Both lines need the kick, because a cascode with its gate at vdd keeps
* the core at zero current. Their 0.5 um length holds the overshoot of idco at en to about three
* times its final value.
xsp sense enb vdd vdd sg13_lv_pmos w=0.15u l=10u    ; weak pull-up, well under 1 uA
xsn sense ng vss vss sg13_lv_nmos w=8u l=2u         ; copy of xn1, sinks far more than the pull-up
xsoff sense enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xkick pg sense vss vss sg13_lv_nmos w=1u l=0.5u
xkickc pc sense vss vss sg13_lv_nmos w=1u l=0.5u

* VBN
* Reference for the NMOS tails of div2 and c2c: 50 uA at typical into a 2.5 um diode, 20 uA for
* every um of width at l=0.5u, the density that div2 and c2c are sized for.
xp4 a4 pg vdd vdd sg13_lv_pmos w=55u l=1u ng=11     ; 11 fingers, 50 uA
xp4c vbn pc a4 vdd sg13_lv_pmos w=55u l=0.5u ng=11
xref vbn vbn vss vss sg13_lv_nmos w=2.5u l=0.5u
xcv vbn vss cap_cmim w=20u l=20u                    ; 0.6 pF against tail kickback

* IDCO
xp5 a5 pg vdd vdd sg13_lv_pmos w=110u l=1u ng=22    ; 22 fingers, 100 uA
xp5c idco pc a5 vdd sg13_lv_pmos w=110u l=0.5u ng=22
.ends bias
