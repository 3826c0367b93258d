pfd bench: reset pulse, dead zone, output skew and wide window
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.param vdd=2.5 vdd_lv=1.2
.include ../spice/pfd.spice

* STIMULUS
* The 1 ohm of supply grid keeps the ideal source out of the time step control, which
* otherwise stops some runs with a time step too small at the stop time.
.param offset=0
vsup vsupply 0 {vdd_lv}
rsup vsupply vddd 1
vhalf half 0 {vdd_lv/2}
* The edges repeat every 8 ns rather than 10 ns to shorten the runs. At 3 ns of offset the
* first pulse still ends 0.8 ns before the measured cycle starts.
vref refsrc 0 pulse(0 {vdd_lv} 4n 50p 50p 3.95n 8n)
vfb fbsrc 0 pulse(0 {vdd_lv} {4n+offset} 50p 50p 3.95n 8n)
rref refsrc ref 100
rfb fbsrc fb 100

* DEVICE UNDER TEST
xpfd vddd 0 ref fb up upb dn dnb wide pfd

* PUMP INPUTS
* Each output drives two sg13g2_inv_16 inputs of the pump, about 0.1 pF with their wiring.
clup up 0 100f
clupb upb 0 100f
cldn dn 0 100f
cldnb dnb 0 100f
clwide wide 0 5f

.option method=trap
.control
set num_threads=1
set failures = 0
set lockwide = 0

* COINCIDENT EDGES
* Cycle 2 (ref edge at 12 ns) is measured, clear of the operating point. These edges are not
* preset. When no up or dn pulse crosses half the supply, their measures fail on first use,
* the lines below have nothing to compute from, and the run is void.
alterparam offset = 0
reset
tran 1p 13.5n 0 5p
meas tran ur when v(up)=v(half) rise=1 td=8.6n
meas tran uf when v(up)=v(half) fall=1 td=8.6n
meas tran dr when v(dn)=v(half) rise=1 td=8.6n
meas tran df when v(dn)=v(half) fall=1 td=8.6n
meas tran ubf when v(upb)=v(half) fall=1 td=8.6n
meas tran ubr when v(upb)=v(half) rise=1 td=8.6n
meas tran dbf when v(dnb)=v(half) fall=1 td=8.6n
meas tran dbr when v(dnb)=v(half) rise=1 td=8.6n
meas tran uppeak max v(up) from=8.6n to=13.5n
meas tran dnpeak max v(dn) from=8.6n to=13.5n
let rup = (uf - ur) * 1e12
let rdn = (df - dr) * 1e12
if uf < ur | df < dr | ubr < ubf | dbr < dbf
  let count = $failures + 1
  set failures = "$&count"
end
let reset_avg = (rup + rdn) / 2
let skew = rup - rdn
let peak = min(uppeak, dnpeak) / v(vddd)[0]
echo "reset_ps = $&reset_avg"
echo "reset_up_ps = $&rup"
echo "reset_dn_ps = $&rdn"
echo "reset_peak_share = $&peak"
echo "skew_ps = $&skew"
let pair_rise_up = (ur - ubf) * 1e12
let pair_fall_up = (uf - ubr) * 1e12
let pair_rise_dn = (dr - dbf) * 1e12
let pair_fall_dn = (df - dbr) * 1e12
echo "pair_rise_up_ps = $&pair_rise_up"
echo "pair_fall_up_ps = $&pair_fall_up"
echo "pair_rise_dn_ps = $&pair_rise_dn"
echo "pair_fall_dn_ps = $&pair_fall_dn"
* One 8 ns cycle, scaled to the 100 MHz reference
meas tran vsupply avg v(vddd) from=5.5n to=13.5n
meas tran isup avg i(vsup) from=5.5n to=13.5n
let power = -isup * vsupply * 0.8e6
echo "power_uw = $&power"
meas tran wmax max v(wide) from=8.6n to=13.5n
if wmax > 0.5 * v(vddd)[0]
  set lockwide = 1
end

* PHASE SWEEP
* Every edge time is preset to zero before its measure, so that a failed measure shows up as a
* failure count. The net width error is the worst of net width minus offset up to 200 ps.
set neterror = 0
foreach step 5 20 50 200 1000 3000
  foreach sign 1 -1
    let off = $sign * $step * 1e-12
    alterparam offset = $&off
    reset
    let stop = 13.5e-9 + off
    if off < 0
      let stop = 13.5e-9
    end
    set stopval = "$&stop"
    tran 1p $stopval 0 5p
    let ur = 0
    let uf = 0
    let dr = 0
    let df = 0
    meas tran ur when v(up)=v(half) rise=1 td=8.6n
    meas tran uf when v(up)=v(half) fall=1 td=8.6n
    meas tran dr when v(dn)=v(half) rise=1 td=8.6n
    meas tran df when v(dn)=v(half) fall=1 td=8.6n
    if ur < 8.6n | uf < ur | dr < 8.6n | df < dr
      let count = $failures + 1
      set failures = "$&count"
    end
    let net = ((uf - ur) - (df - dr)) * 1e12
    if $sign > 0
      set tag = p
    else
      set tag = m
    end
    echo "net_{$tag}{$step}_ps = $&net"
    if $step <= 200
      let expected = $sign * $step
      let deviation = abs(net - expected)
      if deviation > $neterror
        set neterror = "$&deviation"
      end
      meas tran wmax max v(wide) from=8.6n to=$stopval
      if wmax > 0.5 * v(vddd)[0]
        set lockwide = 1
      end
    end
  end
end
echo "net_error_ps = $neterror"

* LOCKED ERROR LIMIT
* A locked loop shows at most the reset pulse plus 80 ps. wide must stay low up to 400 ps.
foreach sign 1 -1
  let off = $sign * 400e-12
  alterparam offset = $&off
  reset
  tran 1p 13.9n 0 5p
  meas tran wmax max v(wide) from=8.6n to=13.9n
  if wmax > 0.5 * v(vddd)[0]
    set lockwide = 1
  end
end
echo "wide_at_lock = $lockwide"

* WIDE THRESHOLD
* Bisect the offset at which wide is still held high after the cycle 2 pulse. wide is read
* 2.7 ns after the lagging edge, when the RC has fallen back and only the flop holds it.
foreach sign 1 -1
  set low = 300e-12
  set high = 1300e-12
  foreach count 1 2 3 4 5 6
    let center = ($low + $high) / 2
    set center = "$&center"
    let off = $sign * $center
    alterparam offset = $&off
    reset
    let read = 14.7e-9
    if $sign > 0
      let read = 14.7e-9 + off
    end
    let stop = read + 0.1e-9
    set readval = "$&read"
    set stopval = "$&stop"
    tran 1p $stopval 0 5p
    meas tran wend find v(wide) at=$readval
    if wend > 0.5 * v(vddd)[0]
      set high = $center
    else
      set low = $center
    end
  end
  let window = ($low + $high) / 2 * 1e12
  if $sign > 0
    echo "window_up_ps = $&window"
  else
    echo "window_dn_ps = $&window"
  end
end
echo "measure_failures = $failures"
.endc
.end
