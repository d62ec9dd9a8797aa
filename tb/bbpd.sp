bbpd testbench
.include analog/bbpd.sp
.include sg13g2_stdcell.spice

* STIMULUS SELECTION
* Each stimulus is the sum of a two-edge search pattern (weight search) and a 125 MHz pattern
* (weight 1-search). shift moves the second fdiv edge earlier against ck, pre sets fdiv at the first.
.param search=1 shift=0 pre=0
.param t1=0.5n t2=2.5n tr=40p
.param period=8n half=4n dhold=20p lag=0

* SUPPLIES
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* CLK_REF
vcks cka 0 pwl(0 0 {t1} 0 {t1+tr} {search*vdd} 1.5n {search*vdd} {1.5n+tr} 0 {t2} 0 {t2+tr} {search*vdd})
vckp cksrc cka pulse(0 {(1-search)*vdd} {t1} {tr} {tr} {half-tr} {period})
xck1 ckb cksrc vdrv 0 sg13g2_inv_1
xck2 ck ckb vdrv 0 sg13g2_inv_4
cck ck 0 20f                                       ; logic clock root

* FDIV AND ITS COMPLEMENT
vfds fda 0 pwl(0 {pre*search*vdd} 1.5n {pre*search*vdd} {1.5n+tr} 0 {t2-shift} 0 {t2-shift+tr} {search*vdd})
vfdp fsrc fda pwl(0 0
+ {t1-dhold+lag} 0 {t1-dhold+lag+tr} {(1-search)*vdd}
+ {t1+half-dhold+lag} {(1-search)*vdd} {t1+half-dhold+lag+tr} 0
+ {t1+period+dhold+lag} 0 {t1+period+dhold+lag+tr} {(1-search)*vdd}
+ {t1+period+half+dhold+lag} {(1-search)*vdd} {t1+period+half+dhold+lag+tr} 0
+ {t1+2*period-dhold+lag} 0 {t1+2*period-dhold+lag+tr} {(1-search)*vdd}
+ {t1+2*period+half-dhold+lag} {(1-search)*vdd} {t1+2*period+half-dhold+lag+tr} 0
+ {t1+3*period+dhold+lag} 0 {t1+3*period+dhold+lag+tr} {(1-search)*vdd}
+ {t1+3*period+half+dhold+lag} {(1-search)*vdd} {t1+3*period+half+dhold+lag+tr} 0
+ {t1+4*period-dhold+lag} 0 {t1+4*period-dhold+lag+tr} {(1-search)*vdd}
+ {t1+4*period+half-dhold+lag} {(1-search)*vdd} {t1+4*period+half-dhold+lag+tr} 0
+ {t1+5*period+dhold+lag} 0 {t1+5*period+dhold+lag+tr} {(1-search)*vdd}
+ {t1+5*period+half+dhold+lag} {(1-search)*vdd} {t1+5*period+half+dhold+lag+tr} 0)
vfbs fba 0 pwl(0 {(1-pre)*search*vdd} 1.5n {(1-pre)*search*vdd} {1.5n+tr} {search*vdd} {t2-shift} {search*vdd} {t2-shift+tr} 0)
vfbp fbsrc fba pwl(0 {(1-search)*vdd}
+ {t1-dhold+lag} {(1-search)*vdd} {t1-dhold+lag+tr} 0
+ {t1+half-dhold+lag} 0 {t1+half-dhold+lag+tr} {(1-search)*vdd}
+ {t1+period+dhold+lag} {(1-search)*vdd} {t1+period+dhold+lag+tr} 0
+ {t1+period+half+dhold+lag} 0 {t1+period+half+dhold+lag+tr} {(1-search)*vdd}
+ {t1+2*period-dhold+lag} {(1-search)*vdd} {t1+2*period-dhold+lag+tr} 0
+ {t1+2*period+half-dhold+lag} 0 {t1+2*period+half-dhold+lag+tr} {(1-search)*vdd}
+ {t1+3*period+dhold+lag} {(1-search)*vdd} {t1+3*period+dhold+lag+tr} 0
+ {t1+3*period+half+dhold+lag} 0 {t1+3*period+half+dhold+lag+tr} {(1-search)*vdd}
+ {t1+4*period-dhold+lag} {(1-search)*vdd} {t1+4*period-dhold+lag+tr} 0
+ {t1+4*period+half-dhold+lag} 0 {t1+4*period+half-dhold+lag+tr} {(1-search)*vdd}
+ {t1+5*period+dhold+lag} {(1-search)*vdd} {t1+5*period+dhold+lag+tr} 0
+ {t1+5*period+half+dhold+lag} 0 {t1+5*period+half+dhold+lag+tr} {(1-search)*vdd})
* Output inverters of tspc16
xfdp inp fbsrc vdrv vdrv sg13_lv_pmos w=6u l=0.13u
xfdn inp fbsrc 0 0 sg13_lv_nmos w=3u l=0.13u
xfbp inn fsrc vdrv vdrv sg13_lv_pmos w=6u l=0.13u
xfbn inn fsrc 0 0 sg13_lv_nmos w=3u l=0.13u
xcount count inp vdrv 0 sg13g2_buf_2               ; logic counter input
cwp inp 0 10f                                      ; wire estimate
cwn inn 0 10f                                      ; wire estimate

* DETECTOR AND LOAD
xdut ck inp inn early late vdd 0 bbpd
xcap capq capqn ckb early vdrv vdrv 0 sg13g2_dfrbp_1
cwe early 0 5f                                     ; wire estimate
cwl late 0 5f                                      ; wire estimate

.control
option noinit

* Vectors made before the first analysis live in the const plot and so outlive every run.
let ok = 1
let vh = 0
let vlow = 0
let vhigh = 0
let skew = 0
let found = vector(2)
let upper = vector(2)
let targets = vector(4)
let delays = vector(4)
let right = vector(4)
let tmeta = vector(2)
let steps = vector(2)
let k = 0
let n = 0
let lo = 0
let hi = 0
let mid = 0
let sh = 0
let want = 0
let pset = 0
let target = 0
let eend = 0
let lend = 0
let from = 0
let to = 0
let offset_ps = 0
let hysteresis_ps = 0
let decision_2_ok = 0
let decision_20_ok = 0
let delay_2_ps = 0
let delay_20_ps = 0
let tau = 0
let tau_ps = 0
let meta_window_fs = 0
let hold_ok = 1
let power_uw = 0

* CALIBRATION
* The offset is t(ck rising 50%) - t(inp rising 50%) at the second ck edge, positive when fdiv
* comes first. The drivers add a fixed skew between the source shift and that offset.
tran 2p 4n
let vh = v(vdd)[0] / 2
let vlow = v(vdd)[0] / 10
let vhigh = v(vdd)[0] - vlow
let tck = 0
let tin = 0
meas tran tck when v(ck)=$&vh rise=2
meas tran tin when v(inp)=$&vh rise=1 td=2n
if (tck eq 0) or (tin eq 0)
  let ok = 0
end
let skew = tck - tin

* SWITCHING POINT
* Bisection on the offset, once after a late decision and once after an early one.
let k = 0
while k lt 2
  alterparam pre = $&k
  let lo = -40e-12
  let hi = 40e-12
  let n = 0
  while n lt 16
    let mid = (lo + hi) / 2
    let sh = mid - skew
    alterparam shift = $&sh
    reset
    tran 2p 4n
    let eend = v(early)[length(v(early)) - 1]
    if eend gt vh
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
  let found[k] = (lo + hi) / 2
  let upper[k] = hi
  let k = k + 1
end
let offset_ps = 1e12 * (found[0] + found[1]) / 2
let hysteresis_ps = 1e12 * abs(found[0] - found[1])

* DECISIONS AT FIXED OFFSETS
* Each case starts from the opposite decision, so a correct one is a toggle.
let targets[0] = -20e-12
let targets[1] = -2e-12
let targets[2] = 2e-12
let targets[3] = 20e-12
let k = 0
while k lt 4
  let right[k] = 1
  let target = targets[k]
  let want = 0
  if target gt 0
    let want = 1
  end
  let pset = 1 - want
  let sh = target - skew
  alterparam pre = $&pset
  alterparam shift = $&sh
  reset
  tran 2p 4n
  let eend = v(early)[length(v(early)) - 1]
  let lend = v(late)[length(v(late)) - 1]
  if want eq 1
    if (eend lt vhigh) or (lend gt vlow)
      let right[k] = 0
    end
  else
    if (eend gt vlow) or (lend lt vhigh)
      let right[k] = 0
    end
  end
  let tck = 0
  let te = 0
  meas tran tck when v(ck)=$&vh rise=2
  meas tran te when v(early)=$&vh cross=1 td=2n
  if (te lt tck) or (tck eq 0)
    let right[k] = 0
  end
  let delays[k] = te - tck
  let k = k + 1
end
let decision_20_ok = right[0] * right[3]
let decision_2_ok = right[1] * right[2]
let delay_2_ps = 1e12 * max(delays[1], delays[2])
let delay_20_ps = 1e12 * max(delays[0], delays[3])

* METASTABILITY
* Delays at 1 ps and 0.1 ps past the switching point give the regeneration time constant, and the
* window is the input range whose decision would take longer than 1 ns.
let steps[0] = 1e-12
let steps[1] = 0.1e-12
alterparam pre = 0
let k = 0
while k lt 2
  let sh = upper[0] + steps[k] - skew
  alterparam shift = $&sh
  reset
  tran 2p 4n
  let tck = 0
  let te = 0
  meas tran tck when v(ck)=$&vh rise=2
  meas tran te when v(early)=$&vh cross=1 td=2n
  if (te eq 0) or (tck eq 0)
    let ok = 0
  end
  let tmeta[k] = te - tck
  let k = k + 1
end
let tau = (tmeta[1] - tmeta[0]) / ln(10)
if (tau gt 0) and (tmeta[1] lt 1e-9)
  let meta_window_fs = 2e15 * steps[0] * exp(-(1e-9 - tmeta[0]) / tau)
  let tau_ps = 1e12 * tau
  echo "meta_tau_ps = $&tau_ps"
else
  let ok = 0
end

* HOLD AT 125 MHZ
* fdiv leads by 20 ps at even edges and lags by 20 ps at odd ones, so early must toggle every cycle
* and hold through the precharge phase.
alterparam search = 0
alterparam lag = $&skew
alterparam pre = 0
alterparam shift = 0
reset
tran 5p 48.5n
let hold_ok = 1
let k = 1
while k lt 6
  let from = 0.5e-9 + k * 8e-9 + 1e-9
  let to = 0.5e-9 + (k + 1) * 8e-9
  let emin = -1
  let emax = -1
  meas tran emin min v(early) from=$&from to=$&to
  meas tran emax max v(early) from=$&from to=$&to
  if k % 2 eq 0
    if emin lt vhigh
      let hold_ok = 0
    end
  else
    if (emax gt vlow) or (emax lt 0)
      let hold_ok = 0
    end
  end
  let k = k + 1
end
meas tran idd avg i(vdd) from=8.5n to=48.5n
let power_uw = -1e6 * idd * v(vdd)[0]

* FIGURES
if ok eq 1
  echo "offset_ps = $&offset_ps"
  echo "hysteresis_ps = $&hysteresis_ps"
  echo "decision_20_ok = $&decision_20_ok"
  echo "decision_2_ok = $&decision_2_ok"
  echo "delay_2_ps = $&delay_2_ps"
  echo "delay_20_ps = $&delay_20_ps"
  echo "meta_window_fs = $&meta_window_fs"
  echo "hold_ok = $&hold_ok"
  echo "power_uw = $&power_uw"
end
.endc
.end
