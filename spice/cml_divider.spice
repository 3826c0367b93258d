* cml_divider
.subckt cml_divider vdda vss vbn ckp ckn dckp dckn ip in qp qn

* Self-heating is off on every HBT (selft=0). The kit's VBIC self-heating network
* returns NaN in ngspice and stopped the slow-corner transient at 1.3 GHz. It would
* add at most about 10 K, in the clock switches at 0.8 mA.

* CLOCK FOLLOWERS
xq_fp vdda ckp ckfp vss npn13G2 Nx=1 selft=0
xq_fn vdda ckn ckfn vss npn13G2 Nx=1 selft=0
xq_tfp ckfp vbn e_tfp vss npn13G2 Nx=1 selft=0     ; one unit, the chain still divides at 9 GHz at typical
xr_tfp e_tfp vss vss rppd w=1u l=4u
xq_tfn ckfn vbn e_tfn vss npn13G2 Nx=1 selft=0
xr_tfn e_tfn vss vss rppd w=1u l=4u

* DUMMY CLOCK FOLLOWERS
* The followers isolate the clock-pair load, so an unloaded copy with the same tail
* already matches the ckp/ckn input capacitance to about 0.2 fF.
xq_dp vdda dckp dckfp vss npn13G2 Nx=1 selft=0
xq_dn vdda dckn dckfn vss npn13G2 Nx=1 selft=0
xq_tdp dckfp vbn e_tdp vss npn13G2 Nx=1 selft=0
xr_tdp e_tdp vss vss rppd w=1u l=4u
xq_tdn dckfn vbn e_tdn vss npn13G2 Nx=1 selft=0
xr_tdn e_tdn vss vss rppd w=1u l=4u

* MASTER LATCH
* Tracks the inverted slave output while ckp is high.
xr_mp vdda ip vss rppd w=2u l=3.1u          ; 430 ohm x 0.8 mA = 350 mV swing
xr_mn vdda in vss rppd w=2u l=3.1u
xq_mt1 in qn mtrk vss npn13G2 Nx=1 selft=0
xq_mt2 ip qp mtrk vss npn13G2 Nx=1 selft=0
xq_mh1 in ip mhld vss npn13G2 Nx=1 selft=0
xq_mh2 ip in mhld vss npn13G2 Nx=1 selft=0
xq_mc1 mtrk ckfp mtail vss npn13G2 Nx=1 selft=0
xq_mc2 mhld ckfn mtail vss npn13G2 Nx=1 selft=0
xq_mt mtail vbn e_mt vss npn13G2 Nx=4 selft=0       ; 0.8 mA, near peak fT of the Nx=1 switches
xr_mt e_mt vss vss rppd w=4u l=4u

* SLAVE LATCH
xr_sp vdda qp vss rppd w=2u l=3.1u
xr_sn vdda qn vss rppd w=2u l=3.1u
xq_st1 qn ip strk vss npn13G2 Nx=1 selft=0
xq_st2 qp in strk vss npn13G2 Nx=1 selft=0
xq_sh1 qn qp shld vss npn13G2 Nx=1 selft=0
xq_sh2 qp qn shld vss npn13G2 Nx=1 selft=0
xq_sc1 strk ckfn stail vss npn13G2 Nx=1 selft=0
xq_sc2 shld ckfp stail vss npn13G2 Nx=1 selft=0
xq_st stail vbn e_st vss npn13G2 Nx=4 selft=0
xr_st e_st vss vss rppd w=4u l=4u
.ends
