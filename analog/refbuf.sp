.subckt refbuf in out vdd vss

* AC COUPLING
xcc in a cap_cmim w=20u l=20u                      ; 0.6 pF, 97% of the swing reaches a

* SELF-BIASED INVERTER
* The feedback resistor holds the average of a at the average of b, so a sits at the switching
* threshold and b keeps a 50% duty where the threshold moves with the corner.
xrf b a vss rhigh w=0.5u l=60u                     ; about 180 kOhm, 100 ns with the coupling cap
xp1 b a vdd vdd sg13_lv_pmos w=3u l=0.13u          ; gain on the 300 ps input edge, drives stage 2
xn1 b a vss vss sg13_lv_nmos w=1.5u l=0.13u

* OUTPUT INVERTERS
xp2 c b vdd vdd sg13_lv_pmos w=8u l=0.13u          ; fanout under 3 into the last stage
xn2 c b vss vss sg13_lv_nmos w=4u l=0.13u
xp3 out c vdd vdd sg13_lv_pmos w=14u l=0.13u       ; 45 ps edges at slow into bbpd, clock root and itself
xn3 out c vss vss sg13_lv_nmos w=6u l=0.13u
.ends refbuf
