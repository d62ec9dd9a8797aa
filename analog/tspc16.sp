.subckt tspc16 ck rstn out outb vdd vss

* Each stage is a nine-transistor TSPC flop with its output fed back as data, so it toggles on
* every rising edge of its clock. The ripple chain divides by 16, and the last stage sets the duty.

* RESET
* Reset holds every q low. Stage 2 to 4 then sit in their clock-low phase and need only a pull-down
* on q. Stage 1 keeps running on ck, so a is also held low and its pull-up stack is opened. After
* rstn rises the first ck rising edge that finds a charged sets all four q, so fdiv rises on
* that edge.
xrp rst rstn vdd vdd sg13_lv_pmos w=1u l=0.13u
xrn rst rstn vss vss sg13_lv_nmos w=0.5u l=0.13u

* STAGE 1
* Runs at up to 2.2 GHz with margin at the slow corner (it still divides at 3 GHz there).
xp10 s1 rst vdd vdd sg13_lv_pmos w=2u l=0.13u      ; three in series must charge a within half a ck period
xp11 n1 q1 s1 vdd sg13_lv_pmos w=2u l=0.13u
xp12 a1 ck n1 vdd sg13_lv_pmos w=2u l=0.13u
xn11 a1 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xn10 a1 rst vss vss sg13_lv_nmos w=0.3u l=0.13u    ; no contention, the pull-up stack is open
xp13 b1 ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn12 b1 a1 m1 vss sg13_lv_nmos w=1.5u l=0.13u
xn13 m1 ck vss vss sg13_lv_nmos w=1.5u l=0.13u
xp14 q1 b1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u     ; drives stage 2 clock and its own feedback
xn14 q1 ck k1 vss sg13_lv_nmos w=1.5u l=0.13u
xn15 k1 b1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xn16 q1 rst vss vss sg13_lv_nmos w=0.3u l=0.13u

* STAGE 2
xp21 n2 q2 vdd vdd sg13_lv_pmos w=1u l=0.13u       ; half of stage 1 at half the rate
xp22 a2 q1 n2 vdd sg13_lv_pmos w=1u l=0.13u
xn21 a2 q2 vss vss sg13_lv_nmos w=0.4u l=0.13u
xp23 b2 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn22 b2 a2 m2 vss sg13_lv_nmos w=1u l=0.13u
xn23 m2 q1 vss vss sg13_lv_nmos w=1u l=0.13u
xp24 q2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn24 q2 q1 k2 vss sg13_lv_nmos w=1u l=0.13u
xn25 k2 b2 vss vss sg13_lv_nmos w=1u l=0.13u
xn26 q2 rst vss vss sg13_lv_nmos w=0.3u l=0.13u

* STAGE 3
xp31 n3 q3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u     ; near minimum, 550 MHz at most
xp32 a3 q2 n3 vdd sg13_lv_pmos w=0.6u l=0.13u
xn31 a3 q3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xp33 b3 q2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn32 b3 a3 m3 vss sg13_lv_nmos w=0.6u l=0.13u
xn33 m3 q2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xp34 q3 b3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn34 q3 q2 k3 vss sg13_lv_nmos w=0.6u l=0.13u
xn35 k3 b3 vss vss sg13_lv_nmos w=0.6u l=0.13u
xn36 q3 rst vss vss sg13_lv_nmos w=0.3u l=0.13u

* STAGE 4
* Both edges of q4 follow a rising edge of q3, but the rise passes through b4 and xp44 while the
* fall takes the single xn44-xn45 stack. The rise path is sized up and the fall path down until
* the two delays match, which puts the duty within 0.1% of 50%.
xp41 n4 q4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp42 a4 q3 n4 vdd sg13_lv_pmos w=0.6u l=0.13u
xn41 a4 q4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xp43 b4 q3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn42 b4 a4 m4 vss sg13_lv_nmos w=1.2u l=0.13u      ; fast b4 discharge
xn43 m4 q3 vss vss sg13_lv_nmos w=1.2u l=0.13u
xp44 q4 b4 vdd vdd sg13_lv_pmos w=2u l=0.13u       ; fast q4 rise
xn44 q4 q3 k4 vss sg13_lv_nmos w=0.8u l=0.13u      ; slowed q4 fall, matches the rise
xn45 k4 b4 vss vss sg13_lv_nmos w=0.8u l=0.13u
xn46 q4 rst vss vss sg13_lv_nmos w=0.3u l=0.13u

* OUT
xpa xa q4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xna xa q4 vss vss sg13_lv_nmos w=1.2u l=0.13u
xpo out xa vdd vdd sg13_lv_pmos w=6u l=0.13u       ; edges under 100 ps at slow into bbpd, counter and wire
xno out xa vss vss sg13_lv_nmos w=3u l=0.13u

* OUTB
* The always-on transmission gate stands in for the first inverter of the out path, so outb falls
* as out rises. Its width sets the crossing (within 2 ps at typical and slow).
xpt xb vss q4 vdd sg13_lv_pmos w=1.7u l=0.13u
xnt xb vdd q4 vss sg13_lv_nmos w=0.85u l=0.13u
xpob outb xb vdd vdd sg13_lv_pmos w=6u l=0.13u
xnob outb xb vss vss sg13_lv_nmos w=3u l=0.13u
.ends tspc16
