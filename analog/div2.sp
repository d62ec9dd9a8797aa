.subckt div2 ckp ckn ip in qp qn vbn vdd vss
.param wrg=36u wdat=20u wck=48u wtail=56u rdl=1.9u rdw=2u lp=0.13u lck=0.3u ltail=0.5u

* LATCH I (tracks on ckp)
xri_p vdd ip vss rppd w={rdw} l={rdl}
xri_n vdd in vss rppd w={rdw} l={rdl}
xmi_d1 in qp sit vss sg13_lv_nmos w={wdat} l={lp} ng=8
xmi_d2 ip qn sit vss sg13_lv_nmos w={wdat} l={lp} ng=8
xmi_r1 ip in sih vss sg13_lv_nmos w={wrg} l={lp} ng=8
xmi_r2 in ip sih vss sg13_lv_nmos w={wrg} l={lp} ng=8
xmi_ct sit ckp ti vss sg13_lv_nmos w={wck} l={lck} ng=8
xmi_ch sih ckn ti vss sg13_lv_nmos w={wck} l={lck} ng=8
xmi_t ti vbn vss vss sg13_lv_nmos w={wtail} l={ltail} ng=8

* LATCH Q (tracks on ckn)
xrq_p vdd qp vss rppd w={rdw} l={rdl}
xrq_n vdd qn vss rppd w={rdw} l={rdl}
xmq_d1 qp ip sqt vss sg13_lv_nmos w={wdat} l={lp} ng=8
xmq_d2 qn in sqt vss sg13_lv_nmos w={wdat} l={lp} ng=8
xmq_r1 qp qn sqh vss sg13_lv_nmos w={wrg} l={lp} ng=8
xmq_r2 qn qp sqh vss sg13_lv_nmos w={wrg} l={lp} ng=8
xmq_ct sqt ckn tq vss sg13_lv_nmos w={wck} l={lck} ng=8
xmq_ch sqh ckp tq vss sg13_lv_nmos w={wck} l={lck} ng=8
xmq_t tq vbn vss vss sg13_lv_nmos w={wtail} l={ltail} ng=8
.ends div2
