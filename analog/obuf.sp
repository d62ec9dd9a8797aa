.subckt obuf in out vdd vss

* TAPERED INVERTERS, FANOUT ABOUT 3.5
xn1 a in vss vss sg13_lv_nmos w=1u l=0.13u            $ 4 fF on the c2c output
xp1 a in vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2 b a vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xp2 b a vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2
xn3 out b vss vss sg13_lv_nmos w=12u l=0.13u ng=4      $ edges near 30 ps into 100 fF
xp3 out b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8
.ends obuf
