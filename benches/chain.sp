ring_vco driving the divider chain at N = 32 over every band
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.param vdd=2.5 vdd_lv=1.2
.include ../spice/ring_vco.spice
.include ../spice/cml_divider.spice
.include ../spice/clock_buffer.spice
.include ../spice/level_shifter.spice
.include ../spice/tspc_counter.spice
.option method=trap

* The bands from first_band to last_band are run. The chain bench (benches/chain.py) runs bands 0 to
* 2 and 3 to 7 in two processes side by side and joins their band figures; run alone, the deck covers
* all eight. A deck that covers fewer reads 0 in count_ok.
.param first_band=0 last_band=7
.csparam logic_supply={vdd_lv}
.csparam start_band={first_band}
.csparam end_band={last_band}

* SUPPLIES
vsupply vdda 0 {vdd}
vlogic vddd 0 {vdd_lv}
vs_chain vdda vdda_chain 0
vs_count vddd vddd_count 0

* BIAS STAND-INS
* 200 uA into a unit replica for each group of tails, decoupled as the bias cell's buffered vbn
* will be. The ring, its loads and the chain have a replica each, so that base current of one group
* does not shift another.
iref 0 vbn 200u
xqref vbn vbn eref 0 npn13G2 Nx=1 selft=0
xrref eref 0 0 rppd w=1u l=4u
xcref vbn 0 cap_cmim w=60u l=60u m=2
iibvco ib_vco 0 20u
irefload 0 vbn_load 200u
xqrefload vbn_load vbn_load erefload 0 npn13G2 Nx=1 selft=0
xrrefload erefload 0 0 rppd w=1u l=4u
xcrefload vbn_load 0 cap_cmim w=60u l=60u m=2
irefchain 0 vbn_chain 200u
xqrefchain vbn_chain vbn_chain erefchain 0 npn13G2 Nx=1 selft=0
xrrefchain erefchain 0 0 rppd w=1u l=4u
xcrefchain vbn_chain 0 cap_cmim w=60u l=60u m=2

* CONTROL
* Each line is driven through 1 kOhm onto 0.5 pF, so a step settles with 0.5 ns, well inside
* the fb period that follows it. The control sets vd by altering the two line sources.
vcm cm 0 1.45
vline_p line_p cm dc -0.3
vline_n line_n cm dc 0.3
rline_p line_p vtp 1k
rline_n line_n vtn 1k
cline_p vtp 0 0.5p
cline_n vtn 0 0.5p

* BAND BITS
vb0 bit0 0 dc 0
vb1 bit1 0 dc 0
vb2 bit2 0 dc 0
rb0 bit0 band0 1k
rb1 bit1 band1 1k
rb2 bit2 band2 1k

xvco vdda vddd 0 vtp vtn band0 band1 band2 i_p i_n q_p q_n vbn ib_vco ring_vco

* RING LOADS
xbi vdda 0 vbn_load i_p i_n bip bin clock_buffer
xbq vdda 0 vbn_load q_p q_n bqp bqn clock_buffer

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

* DIVIDER CHAIN
x_div1 vdda_chain 0 vbn_chain i_p i_n q_p q_n d1ip d1in d1qp d1qn cml_divider
x_div2 vdda_chain 0 vbn_chain d1ip d1in d1qp d1qn d2ip d2in d2qp d2qn cml_divider
x_ls vdda_chain vddd 0 vbn_chain d2ip d2in count_clk level_shifter
x_cnt vddd_count 0 count_clk m0 m1 m2 fb tspc_counter

* MODULUS 4
vm0 sm0 0 0
vm1 sm1 0 0
vm2 sm2 0 {vdd_lv}
rm0 sm0 m0 10k
rm1 sm1 m1 10k
rm2 sm2 m2 10k

* PFD CLOCK PIN LOAD
x_pfd pfd_q pfd_qn fb pfd_qn vddd vddd 0 sg13g2_dfrbp_1
cw_fb fb 0 20f

* COUNTER START STATE
* An even state (bits start_b2 start_b1 0) with fb low and the modulus register holding 100. The
* counter clock sits high at DC, where a TSPC bit at 1 holds its first-stage node low only while
* its next value is 1 as well, so only even states are static. In an even state bit 0 goes to 1
* and bits 1 and 2 keep their values at the next count, so each first-stage node x is low where
* its bit is 1, and also for bit 0. From state 6 the first fb edge comes two counter clocks after
* the ring starts, from state 4 four, from state 2 six. Every stage node is set, so that the
* operating point has no choice to make.
.param start_b1=1 start_b2=1
.ic v(x_cnt.s0)=0 v(x_cnt.qb_s0)={vdd_lv} v(x_cnt.y_s0)=0 v(x_cnt.x_s0)=0
.ic v(x_cnt.s1)={start_b1*vdd_lv} v(x_cnt.qb_s1)={(1-start_b1)*vdd_lv} v(x_cnt.y_s1)={start_b1*vdd_lv} v(x_cnt.x_s1)={(1-start_b1)*vdd_lv}
.ic v(x_cnt.s2)={start_b2*vdd_lv} v(x_cnt.qb_s2)={(1-start_b2)*vdd_lv} v(x_cnt.y_s2)={start_b2*vdd_lv} v(x_cnt.x_s2)={(1-start_b2)*vdd_lv}
.ic v(fb)=0 v(x_cnt.qb_f)={vdd_lv} v(x_cnt.y_f)=0 v(x_cnt.x_f)={vdd_lv}
.ic v(x_cnt.xg_m0.net5)=0 v(x_cnt.xg_m1.net5)=0 v(x_cnt.xg_m2.net5)={vdd_lv} v(x_cnt.xg_en.net5)=0

* START-UP KICK
ikick i_p 0 pulse(0 300u 20p 20p 20p 100p)

.control
set num_threads=1
* only the vectors that the measures read are kept
save v(fb) v(i_p) v(i_n)
define minof(a, b) 0.5*(a+b-abs(a-b))
let f_lo = 0*vector(8)
let f_hi = 0*vector(8)
let cycles_lo = 0*vector(8)
let cycles_hi = 0*vector(8)
let ok_lo = 0*vector(8)
let ok_hi = 0*vector(8)
let steps_per_cycle = 0*vector(8)
let start_states = 0*vector(16)
let vhalf = logic_supply/2
let vlow = 0.25*logic_supply
let vhigh = 0.75*logic_supply
let vline = 0.3

* BAND ENDS
* Each band end is its own transient from the static start, at vd = -0.6 V and then +0.6 V. It runs
* to the first fb edge after tsettle, through one fb period and on to the 33rd ring edge after that
* edge. In the first 3 ns the ring and dividers are still reaching their running swing, and at the
* top band at ss, -40 C the counter missed one narrow clock there. A chain that stops counting runs
* to tlimit and fails its end.
let tlimit = 100e-9
let tsettle = 3.5e-9
let point = 2*start_band
while point < 2*end_band + 2
  let band = floor(point/2)
  let upper = point - 2*band

* COUNTER START
* The start state is the highest even state whose first fb edge still comes after tsettle at
* this point's frequency as the points before foretell it: the top of the band below for a low
* end, since adjacent bands overlap, and for a high end this band's low end times the band
* below's span with a tenth to spare (1.35 in a deck's first band). A start c counter clocks before the
* terminal count is taken to give its first fb edge after 4c-2 ring periods, two early: from state 6
* the first edge came about 7.5 to 9 ring periods in at both ends of bands 0 to 2 at typical, but
* fb was already high at 3.5 ns (6.1 ring periods) at the low end of band 3. A
* foretold frequency that is low lets the first edge come before tsettle, which costs one more fb
* period and never a count. A point that failed reads 0 Hz, hence the 1 Hz in the span's divisor.
  let fguess = 0
  if upper
    let fguess = 1.35*f_lo[band]
    if band > start_band
      let fguess = 1.1*f_lo[band]*f_hi[band-1]/(f_lo[band-1] + 1)
    end
  else
    if band > 0
      let fguess = f_hi[band-1]
    end
  end
  let need = (tsettle*fguess + 2)/4
  let clocks = -2*floor(-need/2)
* The first point of a deck that starts above band 0 has no band below to foretell it, and starts
* in state 4, whose first fb edge (14 ring periods) comes after tsettle below 4 GHz.
  if point = 2*start_band
    if start_band > 0
      let clocks = 4
    end
  end
  if clocks < 2
    let clocks = 2
  end
  if clocks > 6
    let clocks = 6
  end
  let start_state = 8 - clocks
  let b2 = floor(start_state/4)
  let b1 = floor(start_state/2) - 2*b2
  alterparam start_b1 = $&b1
  alterparam start_b2 = $&b2
  reset
  let start_states[point] = start_state

  let bit0 = logic_supply*(band - 2*floor(band/2))
  let bit1 = logic_supply*(floor(band/2) - 2*floor(band/4))
  let bit2 = logic_supply*floor(band/4)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  let vp = vline*(2*upper - 1)
  let vn = -vp
  alter vline_p dc = $&vp
  alter vline_n dc = $&vn

* Step for 50 points a cycle at 1.2 times the top of the band below, and never over 5 ps, because
* the dividers' CML edges take about 20 ps and longer steps in the low bands stopped the kit's HBT
* model on a time step too small. The points a cycle at each band's top are printed.
* A deck that starts above band 0 takes 5 ps for its first band, which is at most band 3: band 2
* tops out under 3.3 GHz at every corner, where the rule gives more than 5 ps.
  let tstep = 5e-12
  if band > start_band
    if f_hi[band-1] > 0
      let tstep = minof(5e-12, 1/(60*f_hi[band-1]))
    else
      let tstep = 3e-12
    end
  end

  delete all
  stop when time > $&tsettle
  tran $&tstep $&tlimit
  let tnow = time[length(time)-1]
  let running = tnow lt tlimit
  let fbnow = v(fb)[length(time)-1]
  if running*(fbnow gt vhalf)
    delete all
    stop when v(fb) < $&vlow
    resume
    let tnow = time[length(time)-1]
    let running = tnow lt tlimit
  end
  if running
    delete all
    stop when v(fb) > $&vhigh
    resume
    let tnow = time[length(time)-1]
    let running = tnow lt tlimit
  end
  let tfirst = tnow
  if running
    delete all
    stop when v(fb) < $&vlow
    resume
    let tnow = time[length(time)-1]
    let running = tnow lt tlimit
  end
  if running
    delete all
    stop when v(fb) > $&vhigh
    resume
    let tnow = time[length(time)-1]
    let running = tnow lt tlimit
  end
  if running
    let tend = tnow + (tnow - tfirst)/24
    delete all
    stop when time > $&tend
    resume
  end
  delete all

* A failed meas keeps an old value, so every result is cleared first.
  let e1 = 0
  let e2 = 0
  let a1 = 0
  let a32 = 0
  let a33 = 0
  let vring = v(i_p) - v(i_n)
  meas tran e1 when v(fb)=$&vhalf rise=1 td=$&tsettle
  meas tran e2 when v(fb)=$&vhalf rise=2 td=$&tsettle
  meas tran a1 when vring=0 rise=1 td=$&e1
  meas tran a32 when vring=0 rise=32 td=$&e1
  meas tran a33 when vring=0 rise=33 td=$&e1
  let found = (e1 gt tsettle)*(e2 gt e1)*(a1 gt e1)*(a32 gt a1)*(a33 gt a32)

* Ring edges are counted in a window as long as the fb period that starts half a ring period
* before the first ring edge after fb. Its ends then sit between ring edges, so a chain delay
* that lands near a ring edge cannot move the count.
  let fring = 0
  let cycles = 0
  let okend = 0
  if found
    let window_end = a1 - (a32 - a1)/62 + e2 - e1
    let okend = (a32 lt window_end)*(a33 gt window_end)
    let fring = 31/(a32 - a1)
    let cycles = (e2 - e1)*fring
  end
  let spc = 1/(fring*tstep + 1e-30)
  set tranname = $curplot
  setplot const
  if upper
    let f_hi[band] = {$tranname}.fring
    let cycles_hi[band] = {$tranname}.cycles
    let ok_hi[band] = {$tranname}.okend
    let steps_per_cycle[band] = {$tranname}.spc
  else
    let f_lo[band] = {$tranname}.fring
    let cycles_lo[band] = {$tranname}.cycles
    let ok_lo[band] = {$tranname}.okend
  end
  destroy $tranname
  let point = point + 1
end

* FIGURES
let k = 0
while k < 8
  let f_lo_k = f_lo[k]/1e9
  let f_hi_k = f_hi[k]/1e9
  let cycles_lo_k = cycles_lo[k]
  let cycles_hi_k = cycles_hi[k]
  let ok_k = ok_lo[k]*ok_hi[k]
  echo "ring_f_lo_$&k = $&f_lo_k"
  echo "ring_f_hi_$&k = $&f_hi_k"
  echo "fb_cycles_lo_$&k = $&cycles_lo_k"
  echo "fb_cycles_hi_$&k = $&cycles_hi_k"
  echo "band_ok_$&k = $&ok_k"
  let k = k + 1
end
let k = 0
while k < 16
  let state_k = start_states[k]
  echo "counter_start_$&k = $&state_k"
  let k = k + 1
end
let ring_fmin_ghz = f_lo[0]/1e9
let ring_fmax_ghz = vecmax(f_hi)/1e9
* over the bands that this deck ran, since the others read 0
let steps_per_cycle_min = 1e9
let k = start_band
while k < end_band + 1
  let spc_k = steps_per_cycle[k]
  if spc_k < steps_per_cycle_min
    let steps_per_cycle_min = spc_k
  end
  let k = k + 1
end
let count_ok = vecmin(ok_lo)*vecmin(ok_hi)
print ring_fmin_ghz ring_fmax_ghz steps_per_cycle_min
print count_ok
.endc
.end
