Lunaquad behavioural loop, 0.5 ns reference phase step
* run from this folder with PDK_ROOT set: ngspice -b loop_step.sp

.param fout=3.2g ndiv=32 kvco=640meg tref={ndiv/fout}
.param vdd_lv=1.2 vcm=1.45 icp_r=0.4 reset=200p tedge=10p
.param t0=2.5n step=0.5n
.param tstep=99.5n                     $ reference moves earlier here, while it is low

* PHASES AND EDGES
* count() is a smooth staircase that steps by one at each integer phase over
* about 20 ps. The PFD and the clocks are built from it rather than from
* sampled logic, so the pump charge does not depend on where the time steps fall.
.func count(p) {floor(p+0.5)-0.5+0.5*tanh((p-floor(p+0.5))*tref/tedge)}
.func overlap(p) {count(p)-count(p-reset/tref)}
.func clock(p) {vdd_lv*(count(p)-count(p-0.5))}
.func ref_phase(t) {(t-t0+step*u(t-tstep))/tref}
.func fb_phase(t, lead) {(t-t0+lead*1n)/tref}

* FILTER AT EACH CORNER
* Each corner's kit sections are read inside their own wrapper, so that the
* rppd and cap_cmim parameters of different corners can sit in one circuit.
.subckt filter_typ vcp vcn vtp vtn iref
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../spice/loop_filter.spice
xfilter vcp vcn vtp vtn 0 loop_filter
xreplica iref 0 0 rppd w=1u l=38.2u
.ends

.subckt filter_bcs vcp vcn vtp vtn iref
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.include ../../spice/loop_filter.spice
xfilter vcp vcn vtp vtn 0 loop_filter
xreplica iref 0 0 rppd w=1u l=38.2u
.ends

.subckt filter_wcs vcp vcn vtp vtn iref
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.include ../../spice/loop_filter.spice
xfilter vcp vcn vtp vtn 0 loop_filter
xreplica iref 0 0 rppd w=1u l=38.2u
.ends

* BEHAVIOURAL LOOP
.subckt loop vcp vcn vtp vtn iref lead fb gain=1

* pump reference
* The pump current is 0.4 V over a replica of the zero resistor, so Icp*R holds
* at every corner as it does with the bandgap-derived bias.
vref iref 0 {icp_r}

* PFD
* up and dn both stay high for the reset pulse after the later edge.
bup up 0 v = vdd_lv*(max(0, count(ref_phase(time))-count(fb_phase(time, v(lead)))) + overlap(min(ref_phase(time), fb_phase(time, v(lead)))))
bdn dn 0 v = vdd_lv*(max(0, count(fb_phase(time, v(lead)))-count(ref_phase(time))) + overlap(min(ref_phase(time), fb_phase(time, v(lead)))))

* pump
bsource 0 vcp i = {gain}*abs(i(vref))*(v(up)-v(dn))/{vdd_lv}
bsink vcn 0 i = {gain}*abs(i(vref))*(v(up)-v(dn))/{vdd_lv}

* common mode
* The lines are tied to vcm through 100 Mohm each, which fixes the operating
* point and leaks with a time constant of milliseconds.
vcm common 0 {vcm}
rcmp vcp common 100meg
rcmn vcn common 100meg

* ring control gates
cgp vtp 0 70f
cgn vtn 0 70f

* oscillator and divider
* lead is the time advance of fb in ns, which keeps the node near 1 V.
blead 0 lead i = {kvco/ndiv*tref*1e9}*(v(vtp)-v(vtn))
clead lead 0 1
bfb fb 0 v = clock(fb_phase(time, v(lead)))
.ends

* REFERENCE
bref ref 0 v = clock(ref_phase(time))

* LOOPS
* Nominal R and C at 0.6, 1 and 1.7 times nominal gain, and both ends of the
* R*C spread at 0.6 and 1.7 times.
xtyp_low vcp_typ_low vcn_typ_low vtp_typ_low vtn_typ_low iref_typ_low lead_typ_low fb_typ_low loop gain=0.6
xfilter_typ_low vcp_typ_low vcn_typ_low vtp_typ_low vtn_typ_low iref_typ_low filter_typ
xtyp_nominal vcp_typ_nominal vcn_typ_nominal vtp_typ_nominal vtn_typ_nominal iref_typ_nominal lead_typ_nominal fb_typ_nominal loop gain=1
xfilter_typ_nominal vcp_typ_nominal vcn_typ_nominal vtp_typ_nominal vtn_typ_nominal iref_typ_nominal filter_typ
xtyp_high vcp_typ_high vcn_typ_high vtp_typ_high vtn_typ_high iref_typ_high lead_typ_high fb_typ_high loop gain=1.7
xfilter_typ_high vcp_typ_high vcn_typ_high vtp_typ_high vtn_typ_high iref_typ_high filter_typ
xbcs_low vcp_bcs_low vcn_bcs_low vtp_bcs_low vtn_bcs_low iref_bcs_low lead_bcs_low fb_bcs_low loop gain=0.6
xfilter_bcs_low vcp_bcs_low vcn_bcs_low vtp_bcs_low vtn_bcs_low iref_bcs_low filter_bcs
xbcs_high vcp_bcs_high vcn_bcs_high vtp_bcs_high vtn_bcs_high iref_bcs_high lead_bcs_high fb_bcs_high loop gain=1.7
xfilter_bcs_high vcp_bcs_high vcn_bcs_high vtp_bcs_high vtn_bcs_high iref_bcs_high filter_bcs
xwcs_low vcp_wcs_low vcn_wcs_low vtp_wcs_low vtn_wcs_low iref_wcs_low lead_wcs_low fb_wcs_low loop gain=0.6
xfilter_wcs_low vcp_wcs_low vcn_wcs_low vtp_wcs_low vtn_wcs_low iref_wcs_low filter_wcs
xwcs_high vcp_wcs_high vcn_wcs_high vtp_wcs_high vtn_wcs_high iref_wcs_high lead_wcs_high fb_wcs_high loop gain=1.7
xfilter_wcs_high vcp_wcs_high vcn_wcs_high vtp_wcs_high vtn_wcs_high iref_wcs_high filter_wcs

* The oscillator phase has no DC path, so it is set for the operating point.
.ic v(lead_typ_low)=0 v(lead_typ_nominal)=0 v(lead_typ_high)=0 v(lead_bcs_low)=0
+ v(lead_bcs_high)=0 v(lead_wcs_low)=0 v(lead_wcs_high)=0

.option method=trap noinit
.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
set cases = ( typ_low typ_nominal typ_high bcs_low bcs_high wcs_low wcs_high )
save ref fb_typ_low fb_typ_nominal fb_typ_high fb_bcs_low fb_bcs_high fb_wcs_low fb_wcs_high
tran 10p 2.7u 0 10p

* REFERENCE EDGES AFTER THE STEP
* Ten edges come before tstep, so the eleventh is the first one moved.
let cycles = 250
let first = 11
let threshold = 0.6
let edge = vector(cycles)
let k = 0
while k < cycles
  let count = first + k
  let t_ref = -1
  meas tran t_ref when v(ref)=$&threshold rise=$&count > /dev/null
  if t_ref < 0
    echo "error: reference edge $&count not found"
    quit 1
  end
  let edge[k] = t_ref
  let k = k + 1
end
let since_step = edge - edge[0]

* PHASE ERROR EACH CYCLE
* The error is taken as one trig-targ measure, because a single edge time
* keeps only seven digits. Each fb edge is the first one after half a period
* before its reference edge, so a miscount cannot shift the whole record.
foreach case $cases
  let column = vector(cycles)
  let k = 0
  while k < cycles
    let window = edge[k] - 5n
    let delay = 1
    meas tran delay trig v(ref) val=$&threshold td=$&window rise=1 targ v(fb_$case) val=$&threshold td=$&window rise=1 > /dev/null
    if abs(delay) > 5n
      echo "error: fb edge of cycle $&k not found in loop $case"
      quit 1
    end
    let column[k] = delay
    let k = k + 1
  end
  let error_$case = column
end

* SETTLING AND OVERSHOOT
let tolerance = 10p
foreach case $cases
  let column = error_$case
  let final = mean(column[cycles-20,cycles-1])
  let last = -1
  let k = 0
  while k < cycles
    if abs(column[k]-final) > tolerance
      let last = k
    end
    let k = k + 1
  end
  let peak_ps_$case = 1e12*maximum(abs(column))
  let overshoot_ps_$case = -1e12*minimum(column)
  let final_ps_$case = 1e12*final
  print peak_ps_$case overshoot_ps_$case final_ps_$case
  if last > cycles - 21
    echo "settle_us_$case: not settled within $&cycles cycles"
  else
    let settle_us_$case = 1e6*since_step[last+1]
    print settle_us_$case
  end
end

* RESPONSE FROM THE STEP
* The error record e is the step response of the sampled loop, so its
* transform gives H = 1 - (1 - z^-1)*E/step with no delay approximation.
let step = 0.5n
let points = 126
let frequency = 1e5*10^(vector(points)/50)
foreach case $cases
  let column = error_$case
  let response_db = vector(points)
  let k = 0
  while k < points
    let angle = 2*pi*frequency[k]*since_step
    let even = mean(column*cos(angle))*cycles
    let odd = mean(column*sin(angle))*cycles
    let turn = 2*pi*frequency[k]*since_step[1]
    let a = 1 - cos(turn)
    let b = sin(turn)
    let real_part = 1 - (a*even + b*odd)/step
    let imaginary_part = -(b*even - a*odd)/step
    let response_db[k] = 10*log10(real_part^2 + imaginary_part^2)
    let k = k + 1
  end
  let step_peaking_db_$case = maximum(response_db)
  let k = points - 1
  while response_db[k] < -3
    let k = k - 1
  end
  let share = (response_db[k] + 3)/(response_db[k] - response_db[k+1])
  let step_bandwidth_mhz_$case = 1e-6*frequency[k]*10^(share/50)
  print step_peaking_db_$case step_bandwidth_mhz_$case
end

* TRAJECTORY
let trajectory_time = edge[0,99]
foreach case $cases
  let column = error_$case
  let trajectory_$case = column[0,99]
end
setplot new
let time = tran1.trajectory_time
foreach case $cases
  let error_$case = tran1.trajectory_$case
end
setscale time
wrdata loop_step_error.txt error_typ_low error_typ_nominal error_typ_high error_bcs_low error_bcs_high error_wcs_low error_wcs_high
.endc
.end
