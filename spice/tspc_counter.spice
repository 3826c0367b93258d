* tspc_counter
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.subckt tspc_counter vddd vss clk mod0 mod1 mod2 fb

* STATE BIT 0
* TSPC flip-flop on the rising clock edge, Q buffered by a static inverter
xm_s0p1 pa_s0 d0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06   ; stage 1 pull-up, two PMOS in series against one NMOS
xm_s0p2 x_s0 clk pa_s0 vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xm_s0n1 x_s0 d0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06   ; D sees 1.5 um of gate, one gate load for the next-state logic
xm_s0p3 y_s0 clk vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06   ; precharge of y within half a 1.25 GHz cycle
xm_s0n2 y_s0 x_s0 na_s0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06   ; wide, so y falls before qb dips at the rising edge
xm_s0n3 na_s0 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xm_s0p4 qb_s0 y_s0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xm_s0n4 qb_s0 clk nb_s0 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06   ; narrower than the y pull-down to keep the qb dip small
xm_s0n5 nb_s0 y_s0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06
xm_s0n6 s0 qb_s0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06
xm_s0p6 s0 qb_s0 vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06   ; drives up to five gate loads of the next-state logic
xm_s0k1 x_s0 y_s0 vddd vddd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07   ; keepers are weak and only hold nodes at DC and at low clock rates
xm_s0k2 y_s0 qb_s0 vddd vddd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
xm_s0k6 y_s0 qb_s0 kn_s0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07   ; with k2, holds y at either level while the clock is high; a minimum gate on qb, whose load sets the count rate
xm_s0k7 kn_s0 vddd vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07   ; always on: the 2 um length keeps the keeper weak without loading qb
xm_s0k3 qb_s0 s0 vddd vddd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
xm_s0k4 qb_s0 s0 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07

* STATE BIT 1
* Same sizes as bit 0
xm_s1p1 pa_s1 d1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xm_s1p2 x_s1 clk pa_s1 vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xm_s1n1 x_s1 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
xm_s1p3 y_s1 clk vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xm_s1n2 y_s1 x_s1 na_s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xm_s1n3 na_s1 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xm_s1p4 qb_s1 y_s1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xm_s1n4 qb_s1 clk nb_s1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06
xm_s1n5 nb_s1 y_s1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06
xm_s1n6 s1 qb_s1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06
xm_s1p6 s1 qb_s1 vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06
xm_s1k1 x_s1 y_s1 vddd vddd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
xm_s1k2 y_s1 qb_s1 vddd vddd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
xm_s1k6 y_s1 qb_s1 kn_s1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
xm_s1k7 kn_s1 vddd vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
xm_s1k3 qb_s1 s1 vddd vddd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
xm_s1k4 qb_s1 s1 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07

* STATE BIT 2
xm_s2p1 pa_s2 d2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xm_s2p2 x_s2 clk pa_s2 vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xm_s2n1 x_s2 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
xm_s2p3 y_s2 clk vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xm_s2n2 y_s2 x_s2 na_s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xm_s2n3 na_s2 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xm_s2p4 qb_s2 y_s2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xm_s2n4 qb_s2 clk nb_s2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06
xm_s2n5 nb_s2 y_s2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06
xm_s2n6 s2 qb_s2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06
xm_s2p6 s2 qb_s2 vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06
xm_s2k1 x_s2 y_s2 vddd vddd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
xm_s2k2 y_s2 qb_s2 vddd vddd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
xm_s2k6 y_s2 qb_s2 kn_s2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
xm_s2k7 kn_s2 vddd vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
xm_s2k3 qb_s2 s2 vddd vddd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
xm_s2k4 qb_s2 s2 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07

* NEXT STATE
* Count up from 4 - mod to 7. At 7 the increment is 000, so the load value is simply ORed in.
xg_s0b s0b s0 vddd vss sg13g2_inv_1
xg_a01 a01 s0 s1 vddd vss sg13g2_and2_1
xg_tc tc s0 s1 s2 vddd vss sg13g2_and3_1
xg_x1 x1 s1 s0 vddd vss sg13g2_xor2_1
xg_x2 x2 s2 a01 vddd vss sg13g2_xor2_1
xg_d0 d0 tc ld0 s0b vddd vss sg13g2_a21o_1
xg_d1 d1 tc ld1 x1 vddd vss sg13g2_a21o_1
xg_d2 d2 tc ld2 x2 vddd vss sg13g2_a21o_1

* LOAD VALUE
* Codes above 4 load 0 and divide by 8.
xg_l2 ld2 m0 m1 m2 vddd vss sg13g2_nor3_1
xg_xm xm m1 m0 vddd vss sg13g2_xor2_1
xg_l1 ld1 m2 xm vddd vss sg13g2_nor2b_1
xg_l0 ld0 m2 m0 vddd vss sg13g2_nor2b_1

* MODULUS REGISTER
* The mod pins are sampled on leaving state 5, at least two clock cycles away from the
* fb edge and so from the reference edge that moves them. The new modulus is loaded
* at the following terminal count.
xg_s2b s2b s2 vddd vss sg13g2_inv_1
xg_at4 at4 s2b s1 s0 vddd vss sg13g2_nor3_1
xg_en en enb clk at4 vddd vddd vss sg13g2_dfrbp_1   ; registered, so only the mux lies between en and the register at 1.25 GHz
xg_mx0 dm0 m0 mod0 en vddd vss sg13g2_mux2_1
xg_mx1 dm1 m1 mod1 en vddd vss sg13g2_mux2_1
xg_mx2 dm2 m2 mod2 en vddd vss sg13g2_mux2_1
xg_m0 m0 mb0 clk dm0 vddd vddd vss sg13g2_dfrbp_1
xg_m1 m1 mb1 clk dm1 vddd vddd vss sg13g2_dfrbp_1
xg_m2 m2 mb2 clk dm2 vddd vddd vss sg13g2_dfrbp_1

* OUTPUT FLIP-FLOP
* fb is a one-cycle pulse on the clock edge that loads the counter.
xm_fp1 pa_f tc vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xm_fp2 x_f clk pa_f vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xm_fn1 x_f tc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
xm_fp3 y_f clk vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xm_fn2 y_f x_f na_f vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xm_fn3 na_f clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xm_fp4 qb_f y_f vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xm_fn4 qb_f clk nb_f vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06
xm_fn5 nb_f y_f vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06
xm_fn6 fb qb_f vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06
xm_fp6 fb qb_f vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06
xm_fk1 x_f y_f vddd vddd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
xm_fk2 y_f qb_f vddd vddd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
xm_fk6 y_f qb_f kn_f vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
xm_fk7 kn_f vddd vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
xm_fk3 qb_f fb vddd vddd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07
xm_fk4 qb_f fb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07

* WIRE LOADS
cw_clk clk vss 8f          ; 40 um clock spine over seven flip-flops
.ends
