clock_buffer on a clock-spine stub, driven like a ring phase pair
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.param vdd=2.5 vdd_lv=1.2
.include ../spice/clock_buffer.spice

.param freq=3.2e9
.param per={1/freq}
.param swing=0.35

* SUPPLIES
vsup vdda 0 {vdd}
vbsup vbsup 0 {vdd}

* BIAS STAND-IN
* Ideal 200 uA into the unit replica in place of the bias cell
iref vbsup vbn 200u
xqrep vbn vbn erep 0 npn13G2 Nx=1 selft=0
xrrep erep 0 0 rppd w=1u l=4u

* RING PHASE PAIR
vsp srcp 0 dc {vdd-swing/2} ac 1 pulse({vdd-swing} {vdd} 0 {per/4} {per/4} {per/4} {per})
vsn srcn 0 dc {vdd-swing/2} ac -1 pulse({vdd} {vdd-swing} 0 {per/4} {per/4} {per/4} {per})
rsp srcp inp 200
rsn srcn inn 200

* BUFFER
vbnsense vbn vbnbuf 0
xbuf vdda 0 vbnbuf inp inn outp outn clock_buffer

* SPINE STUBS
rw1p outp s1p 20
cw1p s1p 0 50f
rw2p s1p s2p 20
cw2p s2p 0 50f
rw3p s2p endp 20
cw3p endp 0 50f
crxp endp 0 20f
rw1n outn s1n 20
cw1n s1n 0 50f
rw2n s1n s2n 20
cw2n s2n 0 50f
rw3n s2n endn 20
cw3n endn 0 50f
crxn endn 0 20f

.option method=trap

.control
set num_threads=1

* INPUT CAPACITANCE
* Small-signal differential drive at the crossing point, where the Miller load is largest
ac lin 1 3.2e9 3.2e9
let iin = (v(srcp) - v(inp)) / 200
let cin = imag(iin / v(inp)) / (2 * pi * 3.2e9)
let cinff = real(cin) * 1e15
set cin_ff = $&cinff

* CLOCK SWEEP
set amp_mv = 1e6
set duty_pct = 50
set delay_ps = 0
set current_ma = 0
set pair_vbc_mv = -1e6
set tail_vce_mv = 1e6
set failures = 0
foreach fhz 1.5e9 1.6e9 3.2e9 4.0e9
  alterparam freq = $fhz
  reset
  let period = 1 / $fhz
  let tcalc = 14 * period
  set tstop = $&tcalc
  let tcalc = 10 * period
  set tmeas = $&tcalc
  let tcalc = period / 100
  set tstep = $&tcalc
  tran $tstep $tstop 0 $tstep

  * MEASURES
  * A measure that fails leaves its sentinel, which the order check below catches
  let tup = 0
  let tdown = 0
  let tnext = 0
  let tin = 0
  let tout = 0
  let t20 = 0
  let t80 = 0
  let t20f = 0
  let t80f = 0
  let isup = 0
  let vdiff = v(endp) - v(endn)
  let vin = v(inp) - v(inn)
  meas tran vmax max vdiff from=$tmeas to=$tstop
  meas tran vmin min vdiff from=$tmeas to=$tstop
  meas tran tup when vdiff=0 rise=1 from=$tmeas
  meas tran tdown when vdiff=0 fall=1 from=$&tup
  meas tran tnext when vdiff=0 rise=1 from=$&tdown
  meas tran tin when vin=0 rise=1 from=$tmeas
  meas tran tout when vdiff=0 rise=1 from=$&tin
  let vlow = vmin + 0.2 * (vmax - vmin)
  let vhigh = vmin + 0.8 * (vmax - vmin)
  meas tran t20 when vdiff=$&vlow rise=1 from=$tmeas
  meas tran t80 when vdiff=$&vhigh rise=1 from=$&t20
  meas tran t80f when vdiff=$&vhigh fall=1 from=$&t80
  meas tran t20f when vdiff=$&vlow fall=1 from=$&t80f
  meas tran ibase avg i(vbnsense) from=$tmeas to=$tstop
  meas tran isup avg i(vsup) from=$tmeas to=$tstop
  meas tran vsupply avg v(vdda) from=$tmeas to=$tstop
  let vbc = v(inp) - v(xbuf.coln)
  meas tran vbcmax max vbc from=$tmeas to=$tstop
  let vce = v(xbuf.emit) - v(xbuf.emtail)
  meas tran vcemin min vce from=$tmeas to=$tstop
  let vce = v(outp) - v(xbuf.eftp)
  meas tran vcefp min vce from=$tmeas to=$tstop
  let vce = v(outn) - v(xbuf.eftn)
  meas tran vcefn min vce from=$tmeas to=$tstop

  * CHECKS
  if (tup < $tmeas) | (tdown < tup) | (tnext < tdown) | (tin < $tmeas) | (tout < tin) | (t20 < $tmeas) | (t80 < t20) | (t80f < t80) | (t20f < t80f) | (isup >= 0)
    let nfail = $failures + 1
    set failures = $&nfail
  end


  * FIGURES
  let amp = (vmax - vmin) / 2 * 1000
  let duty = (tdown - tup) / (tnext - tup) * 100
  let delay = (tout - tin) * 1e12
  let rise = (t80 - t20) * 1e12
  let fall = (t20f - t80f) * 1e12
  if fall > rise
    let rise = fall
  end
  let current = -isup * 1000
  let vbcpeak = vbcmax * 1000
  let vcelow = vcemin
  if vcefp < vcelow
    let vcelow = vcefp
  end
  if vcefn < vcelow
    let vcelow = vcefn
  end
  let vcelow = vcelow * 1000
  echo "$fhz Hz: amp $&amp mV, duty $&duty %, delay $&delay ps, edge $&rise ps, current $&current mA"
  if amp < $amp_mv
    set amp_mv = $&amp
  end
  if abs(duty - 50) > abs($duty_pct - 50)
    set duty_pct = $&duty
  end
  if delay > $delay_ps
    set delay_ps = $&delay
  end
  if $fhz = 3.2e9
    set rise_ps = $&rise
    let vbnload = ibase * 1e6
    set vbn_load_ua = $&vbnload
    set current_ma = $&current
    set supply_v = $&vsupply
    set amp_3g2_mv = $&amp
  end
  if vbcpeak > $pair_vbc_mv
    set pair_vbc_mv = $&vbcpeak
  end
  if vcelow < $tail_vce_mv
    set tail_vce_mv = $&vcelow
  end
end

echo "amp_mv = $amp_mv"
echo "amp_3g2_mv = $amp_3g2_mv"
echo "duty_pct = $duty_pct"
echo "delay_ps = $delay_ps"
echo "rise_ps = $rise_ps"
echo "cin_ff = $cin_ff"
echo "vbn_load_ua = $vbn_load_ua"
echo "current_ma = $current_ma"
echo "supply_v = $supply_v"
echo "pair_vbc_mv = $pair_vbc_mv"
echo "tail_vce_mv = $tail_vce_mv"
echo "failures = $failures"
.endc
.end
