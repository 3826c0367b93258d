divider chain from the ring clock to fb
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.param vdd=2.5 vdd_lv=1.2
.include ../spice/cml_divider.spice
.include ../spice/level_shifter.spice
.include ../spice/tspc_counter.spice
.option method=trap

.param fin=3.2e9 mb0=0 mb1=0 mb2=1
.param mc0=0 mc1=0 mc2=1 tsw=1 twin=1
.param tp={1/fin}

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_lv}
vs_div1 vdda vdda_div1 0
vs_div2 vdda vdda_div2 0
vs_ls vdda vdda_ls 0
vs_lsd vddd vddd_ls 0
vs_cnt vddd vddd_cnt 0

* TAIL BIAS
* Stand-in for the bias cell: 200 uA into the unit tail replica, decoupled because the bias cell
* buffers vbn
iref vdda vbn 200u
xq_ref vbn vbn e_ref 0 npn13G2 Nx=1 selft=0      ; no self-heating, as in the tails
xr_ref e_ref 0 0 rppd w=1u l=4u
xc_ref vbn 0 cap_cmim w=60u l=60u m=2

* RING PHASES
* I and Q a quarter period apart, 350 mV below vdda, each side behind the 200 ohm ring load.
vip src_ip 0 pulse({vdd} {vdd-0.35} 0 {0.3*tp} {0.3*tp} {0.2*tp} {tp})
vin src_in 0 pulse({vdd-0.35} {vdd} 0 {0.3*tp} {0.3*tp} {0.2*tp} {tp})
vqp src_qp 0 pulse({vdd} {vdd-0.35} {0.25*tp} {0.3*tp} {0.3*tp} {0.2*tp} {tp})
vqn src_qn 0 pulse({vdd-0.35} {vdd} {0.25*tp} {0.3*tp} {0.3*tp} {0.2*tp} {tp})
rip src_ip ckp 200
rin src_in ckn 200
rqp src_qp dckp 200
rqn src_qn dckn 200
vs_ck ckp ckp_in 0
vs_dck dckp dckp_in 0

* DIVIDER CHAIN
x_div1 vdda_div1 0 vbn ckp_in ckn dckp_in dckn d1ip d1in d1qp d1qn cml_divider
x_div2 vdda_div2 0 vbn d1ip d1in d1qp d1qn d2ip d2in d2qp d2qn cml_divider
x_ls vdda_ls vddd_ls 0 vbn d2ip d2in lsout level_shifter
x_cnt vddd_cnt 0 lsout m0 m1 m2 fb tspc_counter

* MODULUS
* mb is the code before tsw and after tsw + twin, mc the code in between.
vm0 sm0 0 pulse({vdd_lv*mb0} {vdd_lv*mc0} {tsw} 50p 50p {twin} 10)
vm1 sm1 0 pulse({vdd_lv*mb1} {vdd_lv*mc1} {tsw} 50p 50p {twin} 10)
vm2 sm2 0 pulse({vdd_lv*mb2} {vdd_lv*mc2} {tsw} 50p 50p {twin} 10)
rm0 sm0 m0 10k
rm1 sm1 m1 10k
rm2 sm2 m2 10k

* PFD CLOCK PIN LOAD
x_pfd pfd_q pfd_qn fb pfd_qn vddd vddd 0 sg13g2_dfrbp_1
cw_fb fb 0 20f          ; 100 um route to the PFD

.control
set num_threads=1
let okall = 1
let fmax = 0
let nexp = 0
let tper = 0
let tstep = 0
let tmeas = 0
let tstop = 0

* COUNT AT N = 32
* The same points at every corner, from below the lowest band to above the fastest ring top.
* Only the points inside the rates (1.6 to 3.2 GHz) enter count_ok. The range that counts is
* printed, and the ring's own extremes are checked by the chain testbench.
compose flist values 1.0e9 1.3e9 1.6e9 3.2e9 4.8e9 7.2e9
let fmin = 99e9
let k = 0
foreach label 1p0 1p3 1p6 3p2 4p8 7p2
  let f = flist[k]
  let tper = 1/f
  let tstep = tper/50
  let tmeas = 6e-9 + 40*tper
  let tstop = tmeas + 3.2*32*tper
  alterparam fin = $&f
  alterparam mb0 = 0
  alterparam mb1 = 0
  alterparam mb2 = 1
  reset
  tran $&tstep $&tstop
  * A failed meas keeps the value of the previous run, so clear the results first.
  let tf1 = 0
  let tf2 = 0
  let tf3 = 0
  meas tran tf1 when v(fb)=0.6 rise=1 td=$&tmeas
  meas tran tf2 when v(fb)=0.6 rise=2 td=$&tmeas
  meas tran tf3 when v(fb)=0.6 rise=3 td=$&tmeas
  let n1 = (tf2-tf1)/tper
  let n2 = (tf3-tf2)/tper
  let ok = (abs(n1-32) lt 0.25)*(abs(n2-32) lt 0.25)*(tf1 gt tmeas)
  let fb_cycles = ok*(tf3-tf1)/(2*tper)
  echo "fb_cycles_$label = $&fb_cycles"
  echo "count_ok_$label = $&ok"
  if (f ge 1.6e9)*(f le 3.2e9)
    let okall = okall*ok
  end
  if ok
    if f > fmax
      let fmax = f
    end
    if f < fmin
      let fmin = f
    end
  end

* FIGURES AT 3.2 GHZ
  if k = 3
    let tend = tmeas + 3*32*tper
    let i_div1 = 0
    let i_div2 = 0
    let i_ls = 0
    let i_lsd = 0
    let i_cnt = 0
    let a_ck = 0
    let a_dck = 0
    let b_ck = 1
    let b_dck = 1
    let t_ls = 0
    let t_div2 = 0
    let t_div1 = 0
    let t_ck = 0
    let t_r1 = 0
    let t_f1 = 0
    let t_r2 = 1
    meas tran i_div1 avg i(vs_div1) from=$&tmeas to=$&tend
    meas tran i_div2 avg i(vs_div2) from=$&tmeas to=$&tend
    meas tran i_ls avg i(vs_ls) from=$&tmeas to=$&tend
    meas tran i_lsd avg i(vs_lsd) from=$&tmeas to=$&tend
    meas tran i_cnt avg i(vs_cnt) from=$&tmeas to=$&tend
    let idd_div1_ma = 1e3*i_div1
    let idd_div2_ma = 1e3*i_div2
    let idd_ls_ma = 1e3*i_ls
    let iddd_ls_ma = 1e3*i_lsd
    let iddd_cnt_ma = 1e3*i_cnt
    print idd_div1_ma idd_div2_ma idd_ls_ma iddd_ls_ma iddd_cnt_ma

    let slope_ck = deriv(v(ckp))
    let slope_dck = deriv(v(dckp))
    let q_ck = i(vs_ck)*slope_ck
    let q_dck = i(vs_dck)*slope_dck
    let s_ck = slope_ck*slope_ck
    let s_dck = slope_dck*slope_dck
    meas tran a_ck integ q_ck from=$&tmeas to=$&tend
    meas tran a_dck integ q_dck from=$&tmeas to=$&tend
    meas tran b_ck integ s_ck from=$&tmeas to=$&tend
    meas tran b_dck integ s_dck from=$&tmeas to=$&tend
    let cin_ck_ff = 1e15*a_ck/b_ck
    let cin_dck_ff = 1e15*a_dck/b_dck
    print cin_ck_ff cin_dck_ff

    * Each stage edge is traced back to the last edge of its own clock, so the
    * sum is the true latency and not a value modulo the input period.
    let tw = tf1 - 0.9*4*tper
    meas tran t_ls when v(lsout)=0.6 rise=1 td=$&tw
    let tw = t_ls - 0.9*4*tper
    meas tran t_div2 when v(d2ip)=v(d2in) rise=1 td=$&tw
    let tw = t_div2 - 0.9*tper
    meas tran t_div1 when v(d1ip)=v(d1in) cross=1 td=$&tw
    let tw = t_div1 - 0.45*tper
    meas tran t_ck when v(ckp)=v(ckn) cross=1 td=$&tw
    let delay_div1_ps = 1e12*(t_div1-t_ck)
    let delay_div2_ps = 1e12*(t_div2-t_div1)
    let delay_ls_ps = 1e12*(t_ls-t_div2)
    let delay_cnt_ps = 1e12*(tf1-t_ls)
    let delay_ck_fb_ps = 1e12*(tf1-t_ck)
    print delay_div1_ps delay_div2_ps delay_ls_ps delay_cnt_ps delay_ck_fb_ps

    * The coupling capacitors settle with about 4 ns, so duty is taken at the end.
    let tduty = tstop - 3*4*tper
    meas tran t_r1 when v(lsout)=0.6 rise=1 td=$&tduty
    meas tran t_f1 when v(lsout)=0.6 fall=1 td=$&t_r1
    meas tran t_r2 when v(lsout)=0.6 rise=2 td=$&tduty
    let ls_duty_pct = 100*(t_f1-t_r1)/(t_r2-t_r1)
    print ls_duty_pct

    * The TSPC output stage dips on clock edges that keep its state.
    let fb_low_max_v = 0
    let fb_high_min_v = 0
    let tlo = tf1 + 6*tper
    let thi = tf2 - 2*tper
    meas tran fb_low_max_v max v(fb) from=$&tlo to=$&thi
    let tlo = tf1 + 0.5*tper
    let thi = tf1 + 3.5*tper
    meas tran fb_high_min_v min v(fb) from=$&tlo to=$&thi
    print fb_low_max_v fb_high_min_v
  end
  let k = k + 1
end

* EVERY MODULUS AT 3.2 GHZ
let tper = 1/3.2e9
let tstep = tper/50
let tmeas = 6e-9 + 40*tper
alterparam fin = 3.2e9
foreach m 0 1 2 3
  let nexp = 4*($m + 4)
  let tstop = tmeas + 3.2*nexp*tper
  alterparam mb0 = 0
  alterparam mb1 = 0
  alterparam mb2 = 0
  if $m = 1
    alterparam mb0 = 1
  end
  if $m = 2
    alterparam mb1 = 1
  end
  if $m = 3
    alterparam mb0 = 1
    alterparam mb1 = 1
  end
  reset
  tran $&tstep $&tstop
  let tf1 = 0
  let tf2 = 0
  let tf3 = 0
  meas tran tf1 when v(fb)=0.6 rise=1 td=$&tmeas
  meas tran tf2 when v(fb)=0.6 rise=2 td=$&tmeas
  meas tran tf3 when v(fb)=0.6 rise=3 td=$&tmeas
  let n1 = (tf2-tf1)/tper
  let n2 = (tf3-tf2)/tper
  let ok = (abs(n1-nexp) lt 0.25)*(abs(n2-nexp) lt 0.25)*(tf1 gt tmeas)
  let fb_cycles = ok*(tf3-tf1)/(2*tper)
  echo "fb_cycles_mod$m = $&fb_cycles"
  echo "count_ok_mod$m = $&ok"
  let okall = okall*ok
end

* MODULUS CHANGE AT 4.8 GHZ
* 1.5 times the top rate. mod goes from 4 to 1 and back at times unrelated to the count. Every
* fb period must be exactly 32 or 20 input cycles, with no short or long one between.
let tper = 1/4.8e9
let tstep = tper/50
let tmeas = 6e-9 + 40*tper
alterparam fin = 4.8e9
let tstop = tmeas + 100*tper + 8.2*32*tper
let tchange = tmeas + 1.37*32*tper
let tback = 2.03*32*tper
alterparam mb0 = 0
alterparam mb1 = 0
alterparam mb2 = 1
alterparam mc0 = 1
alterparam mc1 = 0
alterparam mc2 = 0
alterparam tsw = $&tchange
alterparam twin = $&tback
reset
tran $&tstep $&tstop
let nbad = 0
let n20 = 0
let j = 1
while j le 8
  let j1 = j + 1
  let ta = 0
  let tb = 0
  meas tran ta when v(fb)=0.6 rise=$&j td=$&tmeas
  meas tran tb when v(fb)=0.6 rise=$&j1 td=$&tmeas
  let p = (tb-ta)/tper
  let is20 = abs(p-20) lt 0.25
  let is32 = abs(p-32) lt 0.25
  let n20 = n20 + is20
  let nbad = nbad + 1 - is20 - is32
  if j = 1
    let pfirst = p
  end
  echo "fb_cycles_change_$&j = $&p"
  let j = j + 1
end
let plast = p
let mod_change_ok = (nbad eq 0)*(abs(pfirst-32) lt 0.25)*(abs(plast-32) lt 0.25)*(n20 ge 2)
print mod_change_ok
let okall = okall*mod_change_ok

let count_ok = okall
let fmax_ok_ghz = fmax/1e9
let fmin_ok_ghz = (fmin lt 50e9)*fmin/1e9
print count_ok fmin_ok_ghz fmax_ok_ghz
.endc
.end
