tspc16 testbench
.include analog/tspc16.sp
.include analog/bbpd.sp
.include sg13g2_stdcell.spice

* CK FROM THE C2C OUTPUT STAGE
.param fck=2e9 tedge=25p
vcksrc cksrc 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {0.5/fck-tedge} {1/fck})
xck1 ckb cksrc vdrv 0 sg13g2_inv_2
xck2 ck ckb vdrv 0 sg13g2_inv_4
cck ck 0 5f                                        ; wire estimate

* RSTN FROM THE LOGIC
* Released at trel. With relmode=1 it is pulsed low every 12.5 ns and released at a different ck
* phase each time.
.param trel=3n relmode=0
vrst rsrc 0 pwl(0 0 {trel} 0 {trel+100p} {vdd}
+ {relmode*(trel+6n)+(1-relmode)*1u} {vdd} {relmode*(trel+6n)+(1-relmode)*1u+100p} 0
+ {trel+12.5n+0.5n} 0 {trel+12.5n+0.5n+100p} {vdd}
+ {relmode*(trel+12.5n+6n)+(1-relmode)*1.1u} {vdd} {relmode*(trel+12.5n+6n)+(1-relmode)*1.1u+100p} 0
+ {trel+25n+1.0n} 0 {trel+25n+1.0n+100p} {vdd}
+ {relmode*(trel+25n+6n)+(1-relmode)*1.2u} {vdd} {relmode*(trel+25n+6n)+(1-relmode)*1.2u+100p} 0
+ {trel+37.5n+1.5n} 0 {trel+37.5n+1.5n+100p} {vdd}
+ {relmode*(trel+37.5n+6n)+(1-relmode)*1.3u} {vdd} {relmode*(trel+37.5n+6n)+(1-relmode)*1.3u+100p} 0
+ {trel+50n+2.0n} 0 {trel+50n+2.0n+100p} {vdd})
xrst rstn rsrc vdrv 0 sg13g2_buf_1
crst rstn 0 5f                                     ; wire estimate

* DIVIDER
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
xdut ck rstn fdiv fdivb vdd 0 tspc16

* LOADS: DETECTOR, LOGIC COUNTER AND WIRES
vdet vdet 0 {vdd}
vrefsrc refsrc 0 pulse(0 {vdd} 1n 40p 40p 3.96n 8n)
xref1 refb refsrc vdrv 0 sg13g2_inv_1
xref2 clk_ref refb vdrv 0 sg13g2_inv_4
xdet clk_ref fdiv fdivb early late vdet 0 bbpd
xcount count fdiv vdrv 0 sg13g2_buf_2
cwd fdiv 0 10f                                     ; wire estimate
cwb fdivb 0 10f                                    ; wire estimate

.control
option noinit
let ok = 1
let vh = 0
let v10 = 0
let v90 = 0
let ratio_2g0 = 0
let ratio_2g2 = 0
let ratio_3g0 = 0
let duty_pct = 0
let outb_duty_pct = 0
let skew_ps = 0
let rise_ps = 0
let fall_ps = 0
let power_uw = 0
let latency_min = 100
let latency_max = 0
let clock_to_out_ps = 0
let tck = 0
let k = 0
let nedge = 0

* DIVISION AT 2.0, 2.2 AND 3.0 GHZ
* The ratio is three fdiv periods against 48 ck periods, scaled to one fdiv period.
let freqs = vector(3)
let freqs[0] = 2e9
let freqs[1] = 2.2e9
let freqs[2] = 3e9
let ratios = vector(3)
let k = 0
while k lt 3
  let f = freqs[k]
  alterparam fck = $&f
  reset
  tran 5p 44n
  let vh = v(vdd)[0] / 2
  let v10 = v(vdd)[0] / 10
  let v90 = v(vdd)[0] - v10
  let t1 = 0
  let t5 = 0
  let c1 = 0
  let c49 = 0
  meas tran t1 when v(fdiv)=$&vh rise=2
  meas tran t5 when v(fdiv)=$&vh rise=5
  meas tran c1 when v(ck)=$&vh rise=1 td=$&t1
  meas tran c49 when v(ck)=$&vh rise=49 td=$&t1
  if (t1 eq 0) or (t5 eq 0) or (c1 eq 0) or (c49 eq 0)
    let ok = 0
  end
  let ratios[k] = 16 * (t5 - t1) / (c49 - c1)

  * Waveform figures at 2.0 GHz
  if k eq 0
    let tf = 0
    let tr2 = 0
    let tbf = 0
    let tbr = 0
    let tbf2 = 0
    meas tran tf when v(fdiv)=$&vh fall=1 td=$&t1
    meas tran tr2 when v(fdiv)=$&vh rise=1 td=$&tf
    meas tran tbf when v(fdivb)=$&vh fall=1 td=$&tf
    meas tran tbr when v(fdivb)=$&vh rise=1 td=$&tbf
    meas tran tbf2 when v(fdivb)=$&vh fall=1 td=$&tbr
    meas tran trise trig v(fdiv) val=$&v10 rise=1 td=$&tf targ v(fdiv) val=$&v90 rise=1 td=$&tf
    meas tran tfall trig v(fdiv) val=$&v90 fall=1 td=$&tr2 targ v(fdiv) val=$&v10 fall=1 td=$&tr2
    meas tran tbcross when v(fdivb)=$&vh fall=1 td=$&tf
    meas tran idd avg i(vdd) from=$&t1 to=$&t5
    if (tf eq 0) or (tr2 eq 0) or (tbf eq 0) or (tbr eq 0) or (tbf2 eq 0)
      let ok = 0
    end
    let duty_pct = 100 * (tf - t1) / (tr2 - t1)
    let outb_duty_pct = 100 * (tbr - tbf) / (tbf2 - tbf)
    let skew_ps = 1e12 * (tbcross - tr2)
    let rise_ps = 1e12 * trise
    let fall_ps = 1e12 * tfall
    let power_uw = -1e6 * idd * v(vdd)[0]
  end
  let k = k + 1
end
let ratio_2g0 = ratios[0]
let ratio_2g2 = ratios[1]
let ratio_3g0 = ratios[2]

* LATENCY FROM RSTN
* At 400 MHz the clock-to-out delay is shorter than one ck period, so the ck edge that launches
* the first fdiv edge is the last one before it. Five releases sweep the ck phase.
alterparam fck = 400e6
alterparam relmode = 1
alterparam trel = 10n
reset
tran 10p 75n
let tck = 2.5e-9
let k = 0
while k lt 5
  let from = 9e-9 + k * 12.5e-9
  let trelease = 0
  let tck1 = 0
  let tout = 0
  meas tran trelease when v(rstn)=$&vh rise=1 td=$&from
  meas tran tck1 when v(ck)=$&vh rise=1 td=$&trelease
  meas tran tout when v(fdiv)=$&vh rise=1 td=$&trelease
  if (trelease eq 0) or (tck1 eq 0) or (tout eq 0)
    let ok = 0
  end
  let nedge = 1 + floor((tout - tck1) / tck)
  let latency_min = min(latency_min, nedge)
  let latency_max = max(latency_max, nedge)
  let clock_to_out_ps = max(clock_to_out_ps, 1e12 * (tout - tck1 - (nedge - 1) * tck))
  let phase = (tck1 - trelease) / tck
  echo "release $&k: $&phase ck periods before the next ck edge, fdiv after $&nedge edges"
  let k = k + 1
end

if ok eq 1
  echo "ratio_2g0 = $&ratio_2g0"
  echo "ratio_2g2 = $&ratio_2g2"
  echo "ratio_3g0 = $&ratio_3g0"
  echo "duty_pct = $&duty_pct"
  echo "outb_duty_pct = $&outb_duty_pct"
  echo "skew_ps = $&skew_ps"
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "latency_min = $&latency_min"
  echo "latency_max = $&latency_max"
  echo "clock_to_out_ps = $&clock_to_out_ps"
  echo "power_uw = $&power_uw"
end
.endc
.end
