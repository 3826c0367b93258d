pfd_gain bench: PFD and pump gain near lock against the large-signal gain, lines held at 1.45 V
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.param vdd=2.5 vdd_lv=1.2
.include ../spice/bias.spice
.include ../spice/pfd.spice
.include ../spice/charge_pump.spice

* A tight truncation-error limit lets the step grow between edges, as in the model bench's PFD deck,
* where halving the longest step moved the gain near lock by under 0.1% at slow.
.option trtol=1

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_lv}
xbias vdda vddd 0 pd vbn ib_cp ib_cm ib_vco vcm_ref vpre_lo vpre_hi vwin_lo vwin_hi bias
vpd pd_drive 0 0
rpd pd_drive pd 1k
* diode-connected loads in place of the CMFB and ring reference inputs
xib_cm_load vdda ib_cm ib_cm vdda sg13_hv_pmos w=2u l=2u
xib_vco_load vdda ib_vco ib_vco vdda sg13_hv_pmos w=2u l=2u
xtail vdda vbn tail_e 0 npn13G2 Nx=1 selft=0
xtail_r tail_e 0 0 rppd w=1u l=4u

* REFERENCE AND FB
* 37 reference cycles from 5 ns, 50 ps edges behind 100 Ohm. fb minus ref in each cycle: two coincident
* cycles to settle, -80 to +80 ps in steps of 5 ps, then +300 and -300 ps.
vref_source ref_source 0 pulse(0 {vdd_lv} 5n 50p 50p 4.95n 10n)
rref ref_source ref 100
vfb_source fb_source 0 pwl(
+ 0 0 5.000n 0 5.050n {vdd_lv} 10.000n {vdd_lv} 10.050n 0 15.000n 0 15.050n {vdd_lv} 20.000n {vdd_lv}
+ 20.050n 0 24.920n 0 24.970n {vdd_lv} 29.920n {vdd_lv} 29.970n 0 34.925n 0 34.975n {vdd_lv} 39.925n {vdd_lv}
+ 39.975n 0 44.930n 0 44.980n {vdd_lv} 49.930n {vdd_lv} 49.980n 0 54.935n 0 54.985n {vdd_lv} 59.935n {vdd_lv}
+ 59.985n 0 64.940n 0 64.990n {vdd_lv} 69.940n {vdd_lv} 69.990n 0 74.945n 0 74.995n {vdd_lv} 79.945n {vdd_lv}
+ 79.995n 0 84.950n 0 85.000n {vdd_lv} 89.950n {vdd_lv} 90.000n 0 94.955n 0 95.005n {vdd_lv} 99.955n {vdd_lv}
+ 100.005n 0 104.960n 0 105.010n {vdd_lv} 109.960n {vdd_lv} 110.010n 0 114.965n 0 115.015n {vdd_lv} 119.965n {vdd_lv}
+ 120.015n 0 124.970n 0 125.020n {vdd_lv} 129.970n {vdd_lv} 130.020n 0 134.975n 0 135.025n {vdd_lv} 139.975n {vdd_lv}
+ 140.025n 0 144.980n 0 145.030n {vdd_lv} 149.980n {vdd_lv} 150.030n 0 154.985n 0 155.035n {vdd_lv} 159.985n {vdd_lv}
+ 160.035n 0 164.990n 0 165.040n {vdd_lv} 169.990n {vdd_lv} 170.040n 0 174.995n 0 175.045n {vdd_lv} 179.995n {vdd_lv}
+ 180.045n 0 185.000n 0 185.050n {vdd_lv} 190.000n {vdd_lv} 190.050n 0 195.005n 0 195.055n {vdd_lv} 200.005n {vdd_lv}
+ 200.055n 0 205.010n 0 205.060n {vdd_lv} 210.010n {vdd_lv} 210.060n 0 215.015n 0 215.065n {vdd_lv} 220.015n {vdd_lv}
+ 220.065n 0 225.020n 0 225.070n {vdd_lv} 230.020n {vdd_lv} 230.070n 0 235.025n 0 235.075n {vdd_lv} 240.025n {vdd_lv}
+ 240.075n 0 245.030n 0 245.080n {vdd_lv} 250.030n {vdd_lv} 250.080n 0 255.035n 0 255.085n {vdd_lv} 260.035n {vdd_lv}
+ 260.085n 0 265.040n 0 265.090n {vdd_lv} 270.040n {vdd_lv} 270.090n 0 275.045n 0 275.095n {vdd_lv} 280.045n {vdd_lv}
+ 280.095n 0 285.050n 0 285.100n {vdd_lv} 290.050n {vdd_lv} 290.100n 0 295.055n 0 295.105n {vdd_lv} 300.055n {vdd_lv}
+ 300.105n 0 305.060n 0 305.110n {vdd_lv} 310.060n {vdd_lv} 310.110n 0 315.065n 0 315.115n {vdd_lv} 320.065n {vdd_lv}
+ 320.115n 0 325.070n 0 325.120n {vdd_lv} 330.070n {vdd_lv} 330.120n 0 335.075n 0 335.125n {vdd_lv} 340.075n {vdd_lv}
+ 340.125n 0 345.080n 0 345.130n {vdd_lv} 350.080n {vdd_lv} 350.130n 0 355.300n 0 355.350n {vdd_lv} 360.300n {vdd_lv}
+ 360.350n 0 364.700n 0 364.750n {vdd_lv} 369.700n {vdd_lv} 369.750n 0
+ )
rfb fb_source fb 100
xpfd vddd 0 ref fb up upb dn dnb wide pfd
cwide_load wide 0 5f

* PUMP
.param code0=0 code1=0 code2=0 code3=0
vicp0 icp0_drive 0 {code0*vdd_lv}
ricp0 icp0_drive icp0 1k
vicp1 icp1_drive 0 {code1*vdd_lv}
ricp1 icp1_drive icp1 1k
vicp2 icp2_drive 0 {code2*vdd_lv}
ricp2 icp2_drive icp2 1k
vicp3 icp3_drive 0 {code3*vdd_lv}
ricp3 icp3_drive icp3 1k
vpreset0 preset0 0 0
vpreset1 preset1 0 0
* The 20 Ohm in series damps the trapezoidal ringing of an ideal source on the lines.
vline_p line_p 0 1.45
rline_p line_p vcp 20
vline_n line_n 0 1.45
rline_n line_n vcn 20
xpump vdda vddd 0 up upb dn dnb vcp vcn icp0 icp1 icp2 icp3 preset0 preset1 vcm_ref vpre_lo vpre_hi ib_cp charge_pump

.control
set num_threads=1
set failures = 0
save i(vline_p) i(vline_n)
let cycles = 37
let settle = 2
let grid = 33
let offsets = vector(cycles)*0
let k = 0
while k < grid
  let offsets[settle + k] = (k - 16) * 5e-12
  let k = k + 1
end
let offsets[cycles - 2] = 300e-12
let offsets[cycles - 1] = -300e-12

foreach code 4 8 9
  let c = $code
  let bit = c - 2*floor(c/2)
  alterparam code0 = $&bit
  let bit = floor(c/2) - 2*floor(c/4)
  alterparam code1 = $&bit
  let bit = floor(c/4) - 2*floor(c/8)
  alterparam code2 = $&bit
  let bit = floor(c/8) - 2*floor(c/16)
  alterparam code3 = $&bit
  reset
  tran 1p 375n 0 100p

* NET CHARGE A CYCLE
* (into vcp - into vcn) / 2 from 4 ns before each reference edge to 6 ns after it. The currents are
* integrated on a 1 ps grid rather than by meas, whose every result would print as a figure.
  linearize i(vline_p) i(vline_n)
  let into_p = integ(vline_p#branch)
  let into_n = integ(vline_n#branch)
  let net = vector(cycles)*0
  let k = 0
  while k < cycles
    let from = 1000 + k*10000
    let to = from + 10000
    let net[k] = (into_p[to] - into_p[from] - into_n[to] + into_n[from])/2
    let k = k + 1
  end

* ZERO OFFSET AND SLOPE ABOUT IT
* The grid rises, so the single sign change of the net charge brackets the zero offset. The slope is
* the secant of the net charge, interpolated on the grid, from 10 ps before the zero to 10 ps after it.
  let crossings = 0
  let below = 0
  let k = settle
  while k < settle + grid - 1
    if net[k] <= 0 & net[k+1] > 0
      let crossings = crossings + 1
      let below = k
    end
    if net[k] > 0 & net[k+1] <= 0
      let crossings = crossings + 1
    end
    let k = k + 1
  end
  if crossings <> 1
    let count = $failures + 1
    set failures = "$&count"
    let below = settle + 16
  end
  let zero = offsets[below] - net[below]/(net[below+1] - net[below])*5e-12
  let ends = vector(2)
  let ends[0] = zero - 10e-12
  let ends[1] = zero + 10e-12
  let sides = vector(2)
  let side = 0
  while side < 2
    let place = floor((ends[side] - offsets[settle])/5e-12)
    if place < 0 | place > grid - 2
      let count = $failures + 1
      set failures = "$&count"
      let place = 0
    end
    let j = settle + place
    let share = (ends[side] - offsets[j])/5e-12
    let sides[side] = net[j] + share*(net[j+1] - net[j])
    let side = side + 1
  end
  let near = (sides[1] - sides[0])/20e-12
  let large = (net[cycles - 2] - net[cycles - 1])/600e-12
  if near <= 0 | large <= 0
    let count = $failures + 1
    set failures = "$&count"
  end
  let ratio = near/large
  let zero_ps = zero*1e12
  let near_ua = near*1e6
  let large_ua = large*1e6
  let lock_fc = net[settle - 1]*1e15
  echo "zero_ps_code$code = $&zero_ps"
  echo "gain_near_ua_code$code = $&near_ua"
  echo "gain_large_ua_code$code = $&large_ua"
  echo "gain_ratio_code$code = $&ratio"
  echo "coincident_charge_fc_code$code = $&lock_fc"
end
echo "measure_failures = $failures"
.endc
.end
