charge_pump bench: code table, compliance, leakage, turn-on, lock pulses and preset settling
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.param vdd=2.5 vdd_lv=1.2
.include ../spice/charge_pump.spice
.include ../spice/loop_filter.spice
.option method=trap

* SUPPLIES
vdda_a vdda_a 0 {vdd}
vdda_b vdda_b 0 {vdd}
vddd vddd 0 {vdd_lv}

* BIAS STAND-INS
* Ideal 10 uA sinks and sources behind 10 kOhm stand in for the bias cell until it is built.
ibcp_a ib_cp_a 0 10u
ibcp_b ib_cp_b 0 10u
vcm vcm_src 0 1.45
vplo vplo_src 0 1.15
vphi vphi_src 0 1.75
rcm vcm_src vcm_ref 10k
rplo vplo_src vpre_lo 10k
rphi vphi_src vpre_hi 10k

* PFD DRIVE
* 1.2 V edges of 50 ps behind 100 Ohm. up is high for 3 ns from 1 ns and dn for 3 ns from 6 ns.
* Both then pulse for 250 ps every 10 ns from 11 ns, as the PFD does in lock.
vup up_s 0 dc 0 pwl(0 0 1n 0 1.05n {vdd_lv} 4n {vdd_lv} 4.05n 0 11n 0 11.05n {vdd_lv} 11.25n {vdd_lv} 11.30n 0 21n 0 21.05n {vdd_lv} 21.25n {vdd_lv} 21.30n 0 31n 0 31.05n {vdd_lv} 31.25n {vdd_lv} 31.30n 0 41n 0 41.05n {vdd_lv} 41.25n {vdd_lv} 41.30n 0 51n 0 51.05n {vdd_lv} 51.25n {vdd_lv} 51.30n 0 61n 0 61.05n {vdd_lv} 61.25n {vdd_lv} 61.30n 0 71n 0 71.05n {vdd_lv} 71.25n {vdd_lv} 71.30n 0 81n 0 81.05n {vdd_lv} 81.25n {vdd_lv} 81.30n 0)
vupb upb_s 0 dc {vdd_lv} pwl(0 {vdd_lv} 1n {vdd_lv} 1.05n 0 4n 0 4.05n {vdd_lv} 11n {vdd_lv} 11.05n 0 11.25n 0 11.30n {vdd_lv} 21n {vdd_lv} 21.05n 0 21.25n 0 21.30n {vdd_lv} 31n {vdd_lv} 31.05n 0 31.25n 0 31.30n {vdd_lv} 41n {vdd_lv} 41.05n 0 41.25n 0 41.30n {vdd_lv} 51n {vdd_lv} 51.05n 0 51.25n 0 51.30n {vdd_lv} 61n {vdd_lv} 61.05n 0 61.25n 0 61.30n {vdd_lv} 71n {vdd_lv} 71.05n 0 71.25n 0 71.30n {vdd_lv} 81n {vdd_lv} 81.05n 0 81.25n 0 81.30n {vdd_lv})
vdn dn_s 0 dc 0 pwl(0 0 6n 0 6.05n {vdd_lv} 9n {vdd_lv} 9.05n 0 11n 0 11.05n {vdd_lv} 11.25n {vdd_lv} 11.30n 0 21n 0 21.05n {vdd_lv} 21.25n {vdd_lv} 21.30n 0 31n 0 31.05n {vdd_lv} 31.25n {vdd_lv} 31.30n 0 41n 0 41.05n {vdd_lv} 41.25n {vdd_lv} 41.30n 0 51n 0 51.05n {vdd_lv} 51.25n {vdd_lv} 51.30n 0 61n 0 61.05n {vdd_lv} 61.25n {vdd_lv} 61.30n 0 71n 0 71.05n {vdd_lv} 71.25n {vdd_lv} 71.30n 0 81n 0 81.05n {vdd_lv} 81.25n {vdd_lv} 81.30n 0)
vdnb dnb_s 0 dc {vdd_lv} pwl(0 {vdd_lv} 6n {vdd_lv} 6.05n 0 9n 0 9.05n {vdd_lv} 11n {vdd_lv} 11.05n 0 11.25n 0 11.30n {vdd_lv} 21n {vdd_lv} 21.05n 0 21.25n 0 21.30n {vdd_lv} 31n {vdd_lv} 31.05n 0 31.25n 0 31.30n {vdd_lv} 41n {vdd_lv} 41.05n 0 41.25n 0 41.30n {vdd_lv} 51n {vdd_lv} 51.05n 0 51.25n 0 51.30n {vdd_lv} 61n {vdd_lv} 61.05n 0 61.25n 0 61.30n {vdd_lv} 71n {vdd_lv} 71.05n 0 71.25n 0 71.30n {vdd_lv} 81n {vdd_lv} 81.05n 0 81.25n 0 81.30n {vdd_lv})
rup up_s up 100
rupb upb_s upb 100
rdn dn_s dn 100
rdnb dnb_s dnb 100

* CODE AND PRESET INPUTS
vicp0 icp0 0 dc 0
vicp1 icp1 0 dc 0
vicp2 icp2 0 dc 0
vicp3 icp3 0 dc {vdd_lv}
vpa0 pa0 0 dc 0
vpa1 pa1 0 dc 0

* PUMP ON AMMETERS
* The lines are held by voltage sources, whose currents are the pump outputs. The 20 Ohm in series damps
* the trapezoidal ringing that an ideal source shows on a capacitive node, and moves a line by 3 mV at most.
xa vdda_a vddd 0 up upb dn dnb vcp_a vcn_a icp0 icp1 icp2 icp3 pa0 pa1 vcm_ref vpre_lo vpre_hi ib_cp_a charge_pump
rlp vcp_a vcp_s 20
rln vcn_a vcn_s 20
vlp vcp_s 0 1.45
vln vcn_s 0 1.45

* PUMP ON THE LOOP FILTER
* Idle, at preset low until 0.3 us and at preset high after it
vpb0 pb0_s 0 pwl(0 0 0.3u 0 0.30005u {vdd_lv})
vpb1 pb1_s 0 dc {vdd_lv}
rpb0 pb0_s pb0 100
rpb1 pb1_s pb1 100
vlow lo 0 0
vhigh hi 0 {vdd_lv}
xb vdda_b vddd 0 lo hi lo hi vcp_b vcn_b icp0 icp1 icp2 icp3 pb0 pb1 vcm_ref vpre_lo vpre_hi ib_cp_b charge_pump
xflt vcp_b vcn_b vtp_b vtn_b 0 loop_filter
.ic v(vcp_b)=1.15 v(vcn_b)=1.75 v(xflt.zp)=1.15 v(xflt.zn)=1.75 v(vtp_b)=1.15 v(vtn_b)=1.75

.control
set num_threads=1
let vlv = @vddd[dc]

* RESULT VECTORS
* Made before the first analysis, so that they stay in the constants plot and every later plot sees them.
let isrc_p = vector(16)*0
let isnk_p = vector(16)*0
let isrc_n = vector(16)*0
let isnk_n = vector(16)*0
let dev = vector(8)*0
let iend = vector(8)*0
let mmend = vector(4)*0
let lk = vector(2)*0
let tcode = vector(3)*0
let tonc = vector(6)*0
let tcode[1] = 8
let tcode[2] = 15
let k = 0
let j = 0

* CODE TABLE
while k < 16
  let b0 = vlv*(k - 2*floor(k/2))
  let b1 = vlv*(floor(k/2) - 2*floor(k/4))
  let b2 = vlv*(floor(k/4) - 2*floor(k/8))
  let b3 = vlv*floor(k/8)
  alter vicp0 dc = $&b0
  alter vicp1 dc = $&b1
  alter vicp2 dc = $&b2
  alter vicp3 dc = $&b3
  alter vup dc = $&vlv
  alter vupb dc = 0
  op
  let isrc_p[k] = i(vlp)
  let isnk_n[k] = -i(vln)
  alter vup dc = 0
  alter vupb dc = $&vlv
  alter vdn dc = $&vlv
  alter vdnb dc = 0
  op
  let isnk_p[k] = -i(vlp)
  let isrc_n[k] = i(vln)
  alter vdn dc = 0
  alter vdnb dc = $&vlv
  let k = k + 1
end
let iup = 0.5e6*(isrc_p + isnk_n)
let idn = 0.5e6*(isnk_p + isrc_n)
let k = 0
while k < 16
  let a = iup[k]
  let b = idn[k]
  echo "icp_up_ua_$&k = $&a"
  echo "icp_dn_ua_$&k = $&b"
  let k = k + 1
end
let icp_min_ua = vecmin(iup)
let icp_max_ua = vecmax(iup)
let steps = 100*(iup[1,15]/iup[0,14] - 1)
let step_max_pct = vecmax(steps)
let step_min_pct = vecmin(steps)
let mismatch_pct = 100*vecmax(abs(isrc_p/isnk_p - 1))
let x = 100*vecmax(abs(isrc_n/isnk_n - 1))
if x > mismatch_pct
  let mismatch_pct = x
end
print icp_min_ua icp_max_ua step_max_pct step_min_pct mismatch_pct

* COMPLIANCE
* Each line is swept over 1.05 to 1.85 V, at code 8 and then at code 15, and reduced to its largest
* deviation from the current at vcm_ref (point 8).
let k = 0
let b0 = 0
let b1 = 0
let b2 = 0
while k < 2
  alter vicp0 dc = $&b0
  alter vicp1 dc = $&b1
  alter vicp2 dc = $&b2
  alter vup dc = $&vlv
  alter vupb dc = 0
  dc vlp 1.05 1.85 0.05
  let x = i(vlp)
  let dev[4*k] = vecmax(abs(x/x[8] - 1))
  let iend[0] = x[0]
  let iend[1] = x[16]
  dc vln 1.05 1.85 0.05
  let x = -i(vln)
  let dev[4*k+1] = vecmax(abs(x/x[8] - 1))
  let iend[2] = x[0]
  let iend[3] = x[16]
  alter vup dc = 0
  alter vupb dc = $&vlv
  alter vdn dc = $&vlv
  alter vdnb dc = 0
  dc vlp 1.05 1.85 0.05
  let x = -i(vlp)
  let dev[4*k+2] = vecmax(abs(x/x[8] - 1))
  let iend[4] = x[0]
  let iend[5] = x[16]
  dc vln 1.05 1.85 0.05
  let x = i(vln)
  let dev[4*k+3] = vecmax(abs(x/x[8] - 1))
  let iend[6] = x[0]
  let iend[7] = x[16]
  alter vdn dc = 0
  alter vdnb dc = $&vlv
  if k = 0
    let mmend[0] = abs(iend[0]/iend[4] - 1)
    let mmend[1] = abs(iend[1]/iend[5] - 1)
    let mmend[2] = abs(iend[6]/iend[2] - 1)
    let mmend[3] = abs(iend[7]/iend[3] - 1)
  end
  let b0 = vlv
  let b1 = vlv
  let b2 = vlv
  let k = k + 1
end
let compliance_pct = 100*vecmax(dev[0,3])
let compliance_max_code_pct = 100*vecmax(dev[4,7])
let mismatch_edge_pct = 100*vecmax(mmend)
print compliance_pct compliance_max_code_pct mismatch_edge_pct

* IDLE LEAKAGE AND SUPPLY AT CODE 8
alter vicp0 dc = 0
alter vicp1 dc = 0
alter vicp2 dc = 0
dc vlp 1.05 1.85 0.05
let lk[0] = vecmax(abs(i(vlp)))
dc vln 1.05 1.85 0.05
let lk[1] = vecmax(abs(i(vln)))
let leak_na = 1e9*vecmax(lk)
print leak_na
op
let idda_ua = -1e6*i(vdda_a)
print idda_ua

* TURN-ON AT CODES 0, 8 AND 15
* The time counts from the 50 % point of up or dn to the last entry of the current into its 90 % band.
while j < 3
  let k = tcode[j]
  let b0 = vlv*(k - 2*floor(k/2))
  let b1 = vlv*(floor(k/2) - 2*floor(k/4))
  let b2 = vlv*(floor(k/4) - 2*floor(k/8))
  let b3 = vlv*floor(k/8)
  alter vicp0 dc = $&b0
  alter vicp1 dc = $&b1
  alter vicp2 dc = $&b2
  alter vicp3 dc = $&b3
  tran 1p 9.5n 0 3p
  let isp = i(vlp)
  let isn = -i(vln)
  meas tran e_up when v(up)=0.6 rise=1
  meas tran e_dn when v(dn)=0.6 rise=1
  meas tran e_up_p find isp at=3.9n
  meas tran e_up_n find isn at=3.9n
  meas tran e_dn_p find isp at=8.9n
  meas tran e_dn_n find isn at=8.9n
  let lvl = 0.9*e_up_p
  meas tran e90_up_p when isp=$&lvl rise=last from=$&e_up to=3.9n
  let lvl = 0.9*e_up_n
  meas tran e90_up_n when isn=$&lvl rise=last from=$&e_up to=3.9n
  let lvl = 0.9*e_dn_p
  meas tran e90_dn_p when isp=$&lvl fall=last from=$&e_dn to=8.9n
  let lvl = 0.9*e_dn_n
  meas tran e90_dn_n when isn=$&lvl fall=last from=$&e_dn to=8.9n
  let tonc[2*j] = 1e12*((e90_up_p + e90_up_n + abs(e90_up_p - e90_up_n))/2 - e_up)
  let tonc[2*j+1] = 1e12*((e90_dn_p + e90_dn_n + abs(e90_dn_p - e90_dn_n))/2 - e_dn)
  let j = j + 1
end
let ton_up_code0_ps = tonc[0]
let ton_dn_code0_ps = tonc[1]
let ton_up_code8_ps = tonc[2]
let ton_dn_code8_ps = tonc[3]
let ton_up_code15_ps = tonc[4]
let ton_dn_code15_ps = tonc[5]
let ton_up_ps = tonc[0]
let ton_dn_ps = tonc[1]
let j = 1
while j < 3
  if tonc[2*j] > ton_up_ps
    let ton_up_ps = tonc[2*j]
  end
  if tonc[2*j+1] > ton_dn_ps
    let ton_dn_ps = tonc[2*j+1]
  end
  let j = j + 1
end
print ton_up_code0_ps ton_dn_code0_ps ton_up_code8_ps ton_dn_code8_ps ton_up_code15_ps ton_dn_code15_ps
print ton_up_ps ton_dn_ps

* LOCK PULSES AT CODE 8
* After the long pulses the last of eight 250 ps pulse pairs gives the charge left on each line in lock.
alter vicp0 dc = 0
alter vicp1 dc = 0
alter vicp2 dc = 0
alter vicp3 dc = $&vlv
tran 1p 91n 0 3p
let isp = i(vlp)
let isn = -i(vln)
meas tran i_up find isp at=3.9n
meas tran q_up_p integ isp from=0.5n to=5.5n
meas tran q_up_n integ isn from=0.5n to=5.5n
meas tran q_lock_p integ isp from=80.5n to=90.5n
meas tran q_lock_n integ isn from=80.5n to=90.5n
let up_charge_fc = 1e15*q_up_p
let up_charge_error_pct = 100*(q_up_p/q_up_n - 1)
let lock_diff_fc = 1e15*(q_lock_p + q_lock_n)
let lock_cm_fc = 1e15*(q_lock_p - q_lock_n)/2
let lock_spe_ps = 1e12*abs(q_lock_p + q_lock_n)/(2*i_up)
print up_charge_fc up_charge_error_pct lock_diff_fc lock_cm_fc lock_spe_ps

* PRESET SETTLING ON THE FILTER
tran 0.1n 1u 0 0.5n
let vd = v(vtp_b) - v(vtn_b)
let vtarget = v(vpre_hi) - v(vpre_lo)
let verr = abs(vd - vtarget)
meas tran t_settle when verr=1m cross=last from=0.3u to=0.99u
meas tran verr_end find verr at=0.99u
meas tran idda_preset avg i(vdda_b) from=0.8u to=0.99u
let preset_settle_ns = 1e9*(t_settle - 0.3u)
let preset_error_mv = 1e3*verr_end
let idda_preset_ua = -1e6*idda_preset
print preset_settle_ns preset_error_mv idda_preset_ua
.endc
.end
