ring_vco band coverage and control port
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.param vdd=2.5 vdd_lv=1.2
.include ../spice/bias.spice
.include ../spice/ring_vco.spice
.include ../spice/cml_divider.spice
.include ../spice/clock_buffer.spice

.param vd=-0.6 b0=0 b1=0 b2=0
.option method=trap

* SUPPLIES
vsupply vdda 0 {vdd}
vlogic vddd 0 {vdd_lv}

* BIAS
* The bias cell itself sets the tails, so that they follow vbg over rppd as on the chip. An ideal
* 200 uA reference left the swing to move with rppd and distorted the band table at the passive
* corners. The bias and the loads have their own supply sources, so vsupply reads the ring alone.
vbiassup vdda_bias 0 {vdd}
vpd pd 0 0
xbias vdda_bias vddd 0 pd vbn ib_cp ib_cm ib_vco vcm_ref vpre_lo vpre_hi vwin_lo vwin_hi bias
rcp vdda_bias ib_cp 10k
rcm vdda_bias ib_cm 10k

* CONTROL
* Common mode on vcm, the differential half on each line source, so the line sources read the port current
vcm cm 0 1.45
vtpd vtp cm {vd/2}
vtnd vtn cm {-vd/2}

* BAND BITS
vb0 bit0 0 {b0*vdd_lv}
vb1 bit1 0 {b1*vdd_lv}
vb2 bit2 0 {b2*vdd_lv}
rb0 bit0 band0 1k
rb1 bit1 band1 1k
rb2 bit2 band2 1k

xvco vdda vddd 0 vtp vtn band0 band1 band2 i_p i_n q_p q_n vbn ib_vco ring_vco

* LOADS
* First divider clocked by I with its dummy input on Q, and one clock buffer per phase
vload vdda_load 0 {vdd}
xdiv vdda_load 0 vbn i_p i_n q_p q_n d1ip d1in d1qp d1qn cml_divider
xbi vdda_load 0 vbn i_p i_n bip bin clock_buffer
xbq vdda_load 0 vbn q_p q_n bqp bqn clock_buffer

* SPINE STUBS
* 60 Ohm and 150 fF per line in three sections, then 20 fF at the far end
rsbip1 bip sbip1 20
csbip1 sbip1 0 50f
rsbip2 sbip1 sbip2 20
csbip2 sbip2 0 50f
rsbip3 sbip2 sbip3 20
csbip3 sbip3 0 50f
cendbip sbip3 0 20f
rsbin1 bin sbin1 20
csbin1 sbin1 0 50f
rsbin2 sbin1 sbin2 20
csbin2 sbin2 0 50f
rsbin3 sbin2 sbin3 20
csbin3 sbin3 0 50f
cendbin sbin3 0 20f
rsbqp1 bqp sbqp1 20
csbqp1 sbqp1 0 50f
rsbqp2 sbqp1 sbqp2 20
csbqp2 sbqp2 0 50f
rsbqp3 sbqp2 sbqp3 20
csbqp3 sbqp3 0 50f
cendbqp sbqp3 0 20f
rsbqn1 bqn sbqn1 20
csbqn1 sbqn1 0 50f
rsbqn2 sbqn1 sbqn2 20
csbqn2 sbqn2 0 50f
rsbqn3 sbqn2 sbqn3 20
csbqn3 sbqn3 0 50f
cendbqn sbqn3 0 20f

* START-UP KICK
ikick i_p 0 pulse(0 300u 20p 20p 20p 100p)

.control
set num_threads=1
define maxof(a, b) 0.5*(a+b+abs(a-b))
define minof(a, b) 0.5*(a+b-abs(a-b))
let f_lo = 99 + 0*vector(8)
let f_hi = 0*vector(8)
let swing_lo = 0*vector(8)
let swing_hi = 0*vector(8)
let missed = 0

* CONTROL PORT
* Gate leakage is static, so the port current is read from the operating point at both extremes.
alterparam vd=-0.6
reset
op
let diff_lo = abs(i(vtpd)-i(vtnd))
let cm_lo = abs(i(vtpd)+i(vtnd))
set opname = $curplot
alterparam vd=0.6
reset
op
let control_leak_ua = 1e6*maxof(abs(i(vtpd)-i(vtnd)), {$opname}.diff_lo)
let control_leak_cm_ua = 1e6*maxof(abs(i(vtpd)+i(vtnd)), {$opname}.cm_lo)
print control_leak_ua control_leak_cm_ua
destroy all

* BAND SWEEP
* Each point starts from the kick, settles for 4 ns and is timed over the next six cycles. The step
* and the stop time follow the band below, so every point keeps at least 50 steps a cycle and runs
* only as long as its six cycles need. Band 0 at vd = -0.6 V has no band below and runs to 14 ns.
* No step is longer than 4 ps, because the dividers' and buffers' CML edges take about 20 ps and
* longer steps in the low bands stopped the kit's HBT model on a time step too small.
setplot const
let band = 0
while band < 8
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  let side = 0
  while side < 2
    let vdnow = 1.2*side - 0.6
    alterparam vd = $&vdnow
    if side = 0
      if band = 0
        let t_step = 5e-12
        let t_end = 14e-9
      else
        let t_step = 1/(55*1e9*f_hi[band-1])
        let t_end = 4.1e-9 + 7.2e-9/f_lo[band-1]
      end
    else
      let t_step = 1/(50*1.5e9*f_lo[band])
      let t_end = 4.1e-9 + 7.2e-9/f_lo[band]
    end
    if t_step > 4e-12
      let t_step = 4e-12
    end
    reset
    tran $&t_step $&t_end
    let vdiff = v(i_p)-v(i_n)
    let tstart = 0
    let tstop = 0
    meas tran tstart when vdiff=0 rise=1 from=4n
    meas tran tstop when vdiff=0 rise=7 from=4n
    let fnow = 0
    let swnow = 0
    if tstop > tstart
      meas tran ipmax max v(i_p) from=tstart to=tstop
      meas tran ipmin min v(i_p) from=tstart to=tstop
      meas tran qpmax max v(q_p) from=tstart to=tstop
      meas tran qpmin min v(q_p) from=tstart to=tstop
      let fnow = 6/(tstop-tstart)/1e9
      let swnow = 1e3*minof(ipmax-ipmin, qpmax-qpmin)
    end
    set tranname = $curplot
    setplot const
    let fthis = {$tranname}.fnow
    if fthis = 0
      let missed = 1
      echo "band $&band at vd = $&vdnow did not give six cycles"
      break
    end
    if side = 0
      let f_lo[band] = {$tranname}.fnow
      let swing_lo[band] = {$tranname}.swnow
    else
      let f_hi[band] = {$tranname}.fnow
      let swing_hi[band] = {$tranname}.swnow
    end
    destroy $tranname
    let side = side + 1
  end
  if missed = 1
    break
  end
  let band = band + 1
end

* BAND FIGURES
* Printed only when every point gave its six cycles
if missed = 0
  let fmin_ghz = f_lo[0]
  let fmax_ghz = f_hi[7]
  let overlap = vector(7)
  let k = 0
  while k < 7
    let span = maxof(f_hi[k]-f_lo[k], f_hi[k+1]-f_lo[k+1])
    let overlap[k] = 100*(f_hi[k]-f_lo[k+1])/span
    let k = k + 1
  end
  let overlap_pct = vecmin(overlap)
  let swing_min_mv = minof(vecmin(swing_lo), vecmin(swing_hi))
  let swing_max_mv = maxof(vecmax(swing_lo), vecmax(swing_hi))
  let k = 0
  while k < 8
    let f_lo_k = f_lo[k]
    let f_hi_k = f_hi[k]
    echo "f_lo_$&k = $&f_lo_k"
    echo "f_hi_$&k = $&f_hi_k"
    let k = k + 1
  end
  print fmin_ghz fmax_ghz overlap_pct swing_min_mv swing_max_mv
else
  echo "band sweep incomplete, no band figures"
end

* CONTROL COMMON MODE RANGE
* The steered line currents must hold within 2% (about 3 mV on the replica lines) of their values
* at vcm = 1.45 V, at both control extremes.
let cm_lo_v = 0
let cm_hi_v = 5
let side = 0
while side < 2
  let vdnow = 1.2*side - 0.6
  alterparam vd = $&vdnow
  reset
  dc vcm 0.6 2.4 0.01
  let low_edge = 5
  let high_edge = 0
  meas dc s_ref find v(xvco.steer_s) at=1.45
  meas dc l_ref find v(xvco.steer_l) at=1.45
  let dev_s = abs(v(xvco.steer_s)-s_ref)
  let dev_l = abs(v(xvco.steer_l)-l_ref)
  let dev = 0.5*(dev_s+dev_l+abs(dev_s-dev_l))
  meas dc low_edge when dev=3m fall=1
  meas dc high_edge when dev=3m rise=last
  set dcname = $curplot
  setplot const
  let cm_lo_v = maxof(cm_lo_v, {$dcname}.low_edge)
  let cm_hi_v = minof(cm_hi_v, {$dcname}.high_edge)
  destroy $dcname
  let side = side + 1
end
print cm_lo_v cm_hi_v
.endc
.end
