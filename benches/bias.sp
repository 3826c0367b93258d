bias block deck: start-up, outputs and power-down of the bias cell
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.param vdd=2.5 vdd_lv=1.2
.include ../spice/bias.spice
.option method=trap
.csparam vdd_value={vdd}
.csparam vdd_lv_value={vdd_lv}

* SUPPLIES
* The ramp is a pulse so that the second run can hold it flat with alter.
vsupply vdda 0 pulse(0 {vdd} 0.1u 1u 1u 1 2)
vmeter vdda vdda_bias 0
vlogic vddd 0 {vdd_lv}
vcollector vtail 0 1.5

* POWER-DOWN INPUT
vpdsrc pd_drive 0 pulse(0 0 0 0.1n 0.1n 1 2)
rpd pd_drive pd 1k

xbias vdda_bias vddd 0 pd vbn ib_cp ib_cm ib_vco vcm_ref vpre_lo vpre_hi vwin_lo vwin_hi bias

* REFERENCE CURRENT LOADS
* Diode-connected hv pmos as at the pump, cmfb and ring control ports.
vmcp load_cp ib_cp 0
xload_cp load_cp load_cp vdda vdda sg13_hv_pmos w=4u l=2u ad=2.4p as=2.4p pd=9.2u ps=9.2u
vmcm load_cm ib_cm 0
xload_cm load_cm load_cm vdda vdda sg13_hv_pmos w=4u l=2u ad=2.4p as=2.4p pd=9.2u ps=9.2u
vmvco load_vco ib_vco 0
xload_vco load_vco load_vco vdda vdda sg13_hv_pmos w=8u l=2u ad=4.8p as=4.8p pd=17.2u ps=17.2u

* UNIT TAIL REPLICA
vmtail vtail tail_c 0
xqtail tail_c vbn tail_e 0 npn13G2 Nx=1 selft=0
xrtail tail_e 0 0 rppd w=1u l=4u

* TAIL LOAD ON VBN
* Stand-ins for the 90 unit tails of ring, dividers, buffers and level shifter, each Nx=10 with a ten times wider rppd.
xqload1 vtail vbn load_e1 0 npn13G2 Nx=10 selft=0
xrload1 load_e1 0 0 rppd w=10u l=4u
xqload2 vtail vbn load_e2 0 npn13G2 Nx=10 selft=0
xrload2 load_e2 0 0 rppd w=10u l=4u
xqload3 vtail vbn load_e3 0 npn13G2 Nx=10 selft=0
xrload3 load_e3 0 0 rppd w=10u l=4u
xqload4 vtail vbn load_e4 0 npn13G2 Nx=10 selft=0
xrload4 load_e4 0 0 rppd w=10u l=4u
xqload5 vtail vbn load_e5 0 npn13G2 Nx=10 selft=0
xrload5 load_e5 0 0 rppd w=10u l=4u
xqload6 vtail vbn load_e6 0 npn13G2 Nx=10 selft=0
xrload6 load_e6 0 0 rppd w=10u l=4u
xqload7 vtail vbn load_e7 0 npn13G2 Nx=10 selft=0
xrload7 load_e7 0 0 rppd w=10u l=4u
xqload8 vtail vbn load_e8 0 npn13G2 Nx=10 selft=0
xrload8 load_e8 0 0 rppd w=10u l=4u
xqload9 vtail vbn load_e9 0 npn13G2 Nx=10 selft=0
xrload9 load_e9 0 0 rppd w=10u l=4u

.control
set num_threads=1
set outputs = ( vbg vbn ib_cp_ua ib_cm_ua ib_vco_ua unit_tail_ua vcm_ref vpre_lo vpre_hi vwin_lo vwin_hi )

* RUN 1, SUPPLY RAMP
tran 2n 4u 0 2n
let vbg = v(xbias.vbg)
let ib_cp_ua = vmcp#branch*1e6
let ib_cm_ua = vmcm#branch*1e6
let ib_vco_ua = vmvco#branch*1e6
let unit_tail_ua = vmtail#branch*1e6
let last = length(time) - 1
let settle_ramp = 0
* Adjacent points are averaged because trap rings on the ammeter currents after a fast edge.
foreach signal $outputs
  let trace = $signal
  let smooth = (trace[0,last-1] + trace[1,last])/2
  let final = mean(smooth[last-100,last-1])
  let outside = abs(smooth/final - 1) gt 0.01
  let settle_ramp = max(settle_ramp, vecmax(time[1,last]*outside) - 1.1u)
end
let started_ramp = (vbg[last] gt 0.95) * (vbg[last] lt 1.2) * (unit_tail_ua[last] gt 150) * (unit_tail_ua[last] lt 250)
let current_ma = mean(vmeter#branch[last-200,last])*1e3
foreach signal $outputs
  let trace = $signal
  let final_$signal = mean(trace[last-200,last])
end

* RUN 2, POWER-DOWN RELEASE
alter @vsupply[pulse] = [ $&vdd_value $&vdd_value 0 1n 1n 1 2 ]
alter @vpdsrc[pulse] = [ $&vdd_lv_value 0 1u 0.1n 0.1n 1 2 ]
tran 2n 4u 0 2n
let vbg = v(xbias.vbg)
let ib_cp_ua = vmcp#branch*1e6
let ib_cm_ua = vmcm#branch*1e6
let ib_vco_ua = vmvco#branch*1e6
let unit_tail_ua = vmtail#branch*1e6
let last = length(time) - 1
let settle_pd = 0
foreach signal $outputs
  let trace = $signal
  let smooth = (trace[0,last-1] + trace[1,last])/2
  let final = mean(smooth[last-100,last-1])
  let outside = abs(smooth/final - 1) gt 0.01
  let settle_pd = max(settle_pd, vecmax(time[1,last]*outside) - 1u)
end
let started_pd = (vbg[last] gt 0.95) * (vbg[last] lt 1.2) * (unit_tail_ua[last] gt 150) * (unit_tail_ua[last] lt 250)
let held = (time ge 0.7u) * (time le 0.9u)
let pd_current_ua = mean((vmeter#branch - vlogic#branch)*held)/mean(held)*1e6
let pd_tail_ua = mean(vmtail#branch*held)/mean(held)*1e6

* FIGURES
setplot new
let startup_ok = tran1.started_ramp * tran2.started_pd
let settle_us = max(tran1.settle_ramp, tran2.settle_pd)*1e6
let settle_ramp_us = tran1.settle_ramp*1e6
let settle_pd_us = tran2.settle_pd*1e6
print startup_ok settle_us settle_ramp_us settle_pd_us
foreach signal $outputs
  let $signal = tran1.final_$signal
  print $signal
end
let current_ma = tran1.current_ma
let pd_current_ua = tran2.pd_current_ua
let pd_tail_ua = tran2.pd_tail_ua
print current_ma pd_current_ua pd_tail_ua
.endc
.end
