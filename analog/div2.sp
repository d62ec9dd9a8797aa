.subckt div2 ckp ckn ip in qp qn vbn vdd vss

* LATCH I, TRACKS WHILE CKP IS HIGH
xri_p vdd ip vss rppd w=2u l=1.9u                           $ 280 ohm, ISS*RD = 350 mV
xri_n vdd in vss rppd w=2u l=1.9u
xmi_d1 in qp si_t vss sg13_lv_nmos w=20u l=0.13u ng=8       $ data pair, fully steered by 270 mV
xmi_d2 ip qn si_t vss sg13_lv_nmos w=20u l=0.13u ng=8
xmi_r1 ip in si_h vss sg13_lv_nmos w=36u l=0.13u ng=8       $ gm*RD = 1.87 at ISS/2, 1.71 net of gds
xmi_r2 in ip si_h vss sg13_lv_nmos w=36u l=0.13u ng=8
xmi_ct si_t ckp ti vss sg13_lv_nmos w=48u l=0.3u ng=8       $ see CLOCK PAIRS
xmi_ch si_h ckn ti vss sg13_lv_nmos w=48u l=0.3u ng=8
xmi_t ti vbn vss vss sg13_lv_nmos w=56u l=0.5u ng=8         $ ISS = 1.25 mA, 28 bias units

* LATCH Q, TRACKS WHILE CKN IS HIGH
xrq_p vdd qp vss rppd w=2u l=1.9u
xrq_n vdd qn vss rppd w=2u l=1.9u
xmq_d1 qp ip sq_t vss sg13_lv_nmos w=20u l=0.13u ng=8
xmq_d2 qn in sq_t vss sg13_lv_nmos w=20u l=0.13u ng=8
xmq_r1 qp qn sq_h vss sg13_lv_nmos w=36u l=0.13u ng=8
xmq_r2 qn qp sq_h vss sg13_lv_nmos w=36u l=0.13u ng=8
xmq_ct sq_t ckn tq vss sg13_lv_nmos w=48u l=0.3u ng=8
xmq_ch sq_h ckp tq vss sg13_lv_nmos w=48u l=0.3u ng=8
xmq_t tq vbn vss vss sg13_lv_nmos w=56u l=0.5u ng=8

* CLOCK PAIRS
* The tank drives these gates directly, at a common mode as low as 0.5 V. L = 0.3 um sits
* on the halo's low-threshold side, so current still flows through the clock crossing and
* the latch keeps its state there; at L = 0.13 um the divider stops at 0.5 V and 0.35 V peak.
.ends div2
