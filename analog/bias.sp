.subckt bias vbn idco en vdd vss

* ENABLE
xep enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xen enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xoffp pg en vdd vdd sg13_lv_pmos w=1u l=0.13u      ; holds every PMOS gate at vdd when off
xoffn ng enb vss vss sg13_lv_nmos w=1u l=0.13u
xoffv vbn enb vss vss sg13_lv_nmos w=2u l=0.13u     ; vbn low when off

* CONSTANT-GM CORE
xp1 ng pg vdd vdd sg13_lv_pmos w=5u l=1u            ; PMOS unit, 25 uA at 0.7 V
xp2 pg pg vdd vdd sg13_lv_pmos w=5u l=1u
xn1 ng ng vss vss sg13_lv_nmos w=4u l=1u            ; K = 4
xn2 pg ng rs vss sg13_lv_nmos w=16u l=1u ng=4
xrs rs vss vss rppd w=1u l=15.5u                    ; gm of xn1 = 1/rs, sets 25 uA

* START-UP
* sense pulls low once the core carries current, and the kick device lets go of the PMOS gates.
xsp sense enb vdd vdd sg13_lv_pmos w=0.15u l=10u     ; weak pull-up, well under 1 uA
xsn sense ng vss vss sg13_lv_nmos w=4u l=1u          ; copy of xn1, sinks far more than the pull-up
xsoff sense enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xkick pg sense vss vss sg13_lv_nmos w=1u l=0.13u      ; pulls the PMOS gates to vss, so the core starts within 30 ns

* VBN
* Reference for the NMOS tails of div2 and c2c: 50 uA at typical into a 2.5 um diode, 20 uA for
* every um of width at l=0.5u, the density that div2 and c2c are sized for.
xp4 vbn pg vdd vdd sg13_lv_pmos w=10u l=1u ng=2     ; two PMOS units
xref vbn vbn vss vss sg13_lv_nmos w=2.5u l=0.5u
xcv vbn vss cap_cmim w=20u l=20u                    ; 0.6 pF against tail kickback

* IDCO
xp5 idco pg vdd vdd sg13_lv_pmos w=20u l=1u ng=4    ; four PMOS units, 100 uA
.ends bias
