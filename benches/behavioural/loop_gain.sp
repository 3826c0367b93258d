Lunaquad loop gain on linear stand-ins around the filter cell
* run from this folder with PDK_ROOT set: ngspice -b loop_gain.sp

.param fout=3.2g ndiv=32 kvco=640meg tref={ndiv/fout}
.param vcm=1.45 icp_r=0.4 twopi=6.283185307179586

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

* LINEAR LOOP OPENED AT THE PFD
* Phases are in radians. The loop is opened at the phase error, so phase is
* the open-loop gain at nominal pump current.
.subckt loop phase vcp vcn vtp vtn iref

* pump reference
* The pump current is 0.4 V over a replica of the zero resistor, so Icp*R holds
* at every corner as it does with the bandgap-derived bias.
vref iref 0 {icp_r}

* phase error and sample delay
* The PFD samples once a reference period. Its hold is taken as an exact delay
* of half a period on a matched line.
verror error 0 dc 0 ac 1
esend send 0 error 0 2
rsend send line 50
tdelay line 0 sampled 0 z0=50 td={tref/2}
rload sampled 0 50

* pump
bsource 0 vcp i = abs(i(vref))*v(sampled)/(2*pi)
bsink vcn 0 i = abs(i(vref))*v(sampled)/(2*pi)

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
gvco 0 phase vtp vtn {twopi*kvco/ndiv*1n}
cphase phase 0 1n
rphase phase 0 1t
.ends

* ONE LOOP AT EACH CORNER
xloop_typ phase_typ vcp_typ vcn_typ vtp_typ vtn_typ iref_typ loop
xfilter_typ vcp_typ vcn_typ vtp_typ vtn_typ iref_typ filter_typ
xloop_bcs phase_bcs vcp_bcs vcn_bcs vtp_bcs vtn_bcs iref_bcs loop
xfilter_bcs vcp_bcs vcn_bcs vtp_bcs vtn_bcs iref_bcs filter_bcs
xloop_wcs phase_wcs vcp_wcs vcn_wcs vtp_wcs vtn_wcs iref_wcs loop
xfilter_wcs vcp_wcs vcn_wcs vtp_wcs vtn_wcs iref_wcs filter_wcs

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
op
foreach corner typ bcs wcs
  let icp_ua_$corner = -1e6*v.xloop_{$corner}.vref#branch
  print icp_ua_$corner
end
ac dec 200 10k 1g
let scale_low = 0.6
let scale_nominal = 1
let scale_high = 1.7
foreach corner typ bcs wcs
  foreach case low nominal high
    let gain = scale_$case*v(phase_$corner)
    let gain_db = db(gain)
    let gain_phase = 180/pi*cph(gain)
    if gain_phase[0] > 0
      let gain_phase = gain_phase - 360
    end
    let closed_db = db(gain/(1+gain))
    let crossover = -1
    meas ac crossover when gain_db=0 > /dev/null
    let phase = 0
    meas ac phase find gain_phase at=$&crossover > /dev/null
    let bandwidth = -1
    meas ac bandwidth when closed_db=-3 cross=last > /dev/null
    if crossover < 0 or bandwidth < 0
      echo "error: no crossover or bandwidth at $corner $case"
      quit 1
    end
    let crossover_mhz_{$corner}_$case = crossover/1e6
    let margin_deg_{$corner}_$case = 180 + phase
    let bandwidth_mhz_{$corner}_$case = bandwidth/1e6
    let peaking_db_{$corner}_$case = maximum(closed_db)
    print crossover_mhz_{$corner}_$case margin_deg_{$corner}_$case bandwidth_mhz_{$corner}_$case peaking_db_{$corner}_$case
  end
end
.endc
.end
