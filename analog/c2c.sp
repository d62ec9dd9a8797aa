.subckt c2c inp inn out vbn vdd vss
.param wi=2u wt=5u rl=9.5u cc=5u rf=34u wn1=1u wp1=2u wn2=1u wp2=2u wn3=1u wp3=2u

* DIFFERENTIAL STAGE
xm1 a inp tc vss sg13_lv_nmos w={wi} l=0.13u
xm2 b inn tc vss sg13_lv_nmos w={wi} l=0.13u
xmt tc vbn vss vss sg13_lv_nmos w={wt} l=0.5u
xra vdd a vss rppd w=0.5u l={rl}
xrb vdd b vss rppd w=0.5u l={rl}

* COUPLING AND SELF-BIASED INVERTERS
xca a ga cap_cmim w={cc} l={cc}
xcb b gb cap_cmim w={cc} l={cc}
xna ia ga vss vss sg13_lv_nmos w={wn1} l=0.13u
xpa ia ga vdd vdd sg13_lv_pmos w={wp1} l=0.13u
xrfa ia ga vss rhigh w=0.5u l={rf}
xnb ib gb vss vss sg13_lv_nmos w={wn1} l=0.13u
xpb ib gb vdd vdd sg13_lv_pmos w={wp1} l=0.13u
xrfb ib gb vss rhigh w=0.5u l={rf}

* RESTORING INVERTER AND ITS TWIN
xn2 ja ia vss vss sg13_lv_nmos w={wn2} l=0.13u
xp2 ja ia vdd vdd sg13_lv_pmos w={wp2} l=0.13u
xn2d jb ib vss vss sg13_lv_nmos w={wn2} l=0.13u
xp2d jb ib vdd vdd sg13_lv_pmos w={wp2} l=0.13u

* CROSS-COUPLED PAIR
xnxa ja jb vss vss sg13_lv_nmos w=0.3u l=0.13u
xpxa ja jb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnxb jb ja vss vss sg13_lv_nmos w=0.3u l=0.13u
xpxb jb ja vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* OUTPUT DRIVER
xn3 out ja vss vss sg13_lv_nmos w={wn3} l=0.13u
xp3 out ja vdd vdd sg13_lv_pmos w={wp3} l=0.13u
.ends c2c
