cml_divider alone on the ring phases, loaded by the second divider
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.param vdd=2.5 vdd_lv=1.2
.include ../spice/bias.spice
.option method=trap

.param fin=4e9
.param tp={1/fin}
.param vhigh={vdd-0.18} vlow={vdd-0.48}      ; 300 mV about vdda - 0.33 V

* SUPPLIES
vsupply vdda 0 {vdd}
vlogic vddd 0 {vdd_lv}

* BIAS
* The bias cell is not drawn, so its schematic sets the tails as in the ring decks
vpd pd 0 0
xbias vdda vddd 0 pd vbn ib_cp ib_cm ib_vco vcm_ref vpre_lo vpre_hi vwin_lo vwin_hi bias
rcp vdda ib_cp 10k
rcm vdda ib_cm 10k
rvco vdda ib_vco 10k

* RING PHASES
* The drawn ring at its top band swings its nodes from 2.34 to 2.01 V at typical (330 mV about
* vdda - 0.33 V), and 300 mV is its least swing over bands and corners. Each node is driven
* through the ring's 316 ohm load, with Q a quarter period after I.
vip src_ip 0 pulse({vhigh} {vlow} 0 {0.3*tp} {0.3*tp} {0.2*tp} {tp})
vin src_in 0 pulse({vlow} {vhigh} 0 {0.3*tp} {0.3*tp} {0.2*tp} {tp})
vqp src_qp 0 pulse({vhigh} {vlow} {0.25*tp} {0.3*tp} {0.3*tp} {0.2*tp} {tp})
vqn src_qn 0 pulse({vlow} {vhigh} {0.25*tp} {0.3*tp} {0.3*tp} {0.2*tp} {tp})
rip src_ip ring_i_p 316
rin src_in ring_i_n 316
rqp src_qp ring_q_p 316
rqn src_qn ring_q_n 316

* DIVIDERS
x_div1 vdda 0 vbn ring_i_p ring_i_n ring_q_p ring_q_n div1_i_p div1_i_n div1_q_p div1_q_n cml_divider
x_div2 vdda 0 vbn div1_i_p div1_i_n div1_q_p div1_q_n div2_i_p div2_i_n div2_q_p div2_q_n cml_divider

* START-UP KICK
* The operating point can leave the latches balanced, so one short pulse picks a state
ikick div1_i_p 0 pulse(0 50u 10p 10p 10p 40p)

.control
set num_threads=1

* INPUT FREQUENCIES
* The first point, at the lowest rate, gives the reference swing. The rest run in 0.8 GHz steps from
* 4.0 GHz, below the 4.8 GHz that the row asks, to 6.4 GHz, then at 8.0, 9.6 and 12.0 GHz, so fmax_ghz
* reads 12, two and a half times the row, where every point divides. Points above 12 GHz would
* add time and nothing that the row needs.
let npoints = 8
let flist = vector(npoints)
let flist[0] = 1.6e9
let flist[1] = 4.0e9
let flist[2] = 4.8e9
let flist[3] = 5.6e9
let flist[4] = 6.4e9
let flist[5] = 8.0e9
let flist[6] = 9.6e9
let flist[7] = 12.0e9
let ncycles = 20

let swing_ref = 0
let ref_ok = 0
let unbroken = 1
let fmax = 0
let good_points = 0
let k = 0

while k < npoints
  let f = flist[k]
  let tper = 1/f
  let tstep = tper/50
  if tstep > 4e-12
    let tstep = 4e-12
  end
  let tstop = ncycles*tper
  let twin = tstop - 12*tper
  alterparam fin = $&f
  reset
  tran $&tstep $&tstop 0 $&tstep

* OUTPUT RISES IN THE WINDOW
* A when-measure with no crossing fails and keeps its old value, so the rises are counted on the
* samples first and four edges are measured only where at least five are there.
  let vd = v(div1_i_p) - v(div1_i_n)
  let last = length(vd) - 1
  let prev = last - 1
  let above = vd gt 0
  let inside = time ge twin
  let up = (1 - above[0,$&prev])*above[1,$&last]*inside[1,$&last]
  let rises = floor(mean(up)*length(up) + 0.5)

* PERIOD AND SWING
  let error_max = 1
  if rises ge 5
    let t1 = 0
    let t2 = 0
    let t3 = 0
    let t4 = 0
    meas tran t1 when vd=0 rise=1 td=$&twin
    meas tran t2 when vd=0 rise=2 td=$&twin
    meas tran t3 when vd=0 rise=3 td=$&twin
    meas tran t4 when vd=0 rise=4 td=$&twin
    let periods = vector(3)
    let periods[0] = t2 - t1
    let periods[1] = t3 - t2
    let periods[2] = t4 - t3
    let error_max = vecmax(abs(periods/(2*tper) - 1))
  end
  let vd_max = 0
  let vd_min = 0
  meas tran vd_max max vd from=$&twin to=$&tstop
  meas tran vd_min min vd from=$&twin to=$&tstop
  let swing = vd_max - vd_min

  set tranname = $curplot
  setplot const
  let error_now = {$tranname}.error_max
  let swing_now = {$tranname}.swing
  destroy $tranname

* POINT VERDICT
  let divides = error_now le 0.005
  if k = 0
    let ref_ok = divides
    let swing_ref = divides*swing_now
    let good = divides
  else
    let good = ref_ok*divides*(swing_now ge 0.5*swing_ref)
    let good_points = good_points + good
    if unbroken*good
      let fmax = f
    else
      let unbroken = 0
    end
  end
  let fin_ghz = f/1e9
  let error_pct = 100*error_now
  let swing_mv = 1e3*swing_now
  echo "input $&fin_ghz GHz: period error $&error_pct %, swing $&swing_mv mV, good $&good"
  let k = k + 1
end

* FIGURES
let fmax_ghz = fmax/1e9
let swing_low_mv = 1e3*swing_ref
print swing_low_mv
print good_points
print fmax_ghz
.endc
.end
