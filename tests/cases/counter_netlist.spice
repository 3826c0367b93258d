* tspc_counter cut down to one state bit and the output flip-flop, for the output-stage extraction
.subckt sg13g2_and3_1 X A B C VDD VSS
xm1 X A VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends sg13g2_and3_1
.subckt tspc_counter vddd vss clk mod0 mod1 mod2 fb
xm_s0p1 pa_s0 d0 vddd vddd sg13_lv_pmos w=1u l=0.13u
xm_s0p2 x_s0 clk pa_s0 vddd sg13_lv_pmos w=1u l=0.13u
xm_s0n1 x_s0 d0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xg_tc tc s0 mod0 mod1 vddd vss sg13g2_and3_1
xm_fp1 pa_f tc vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xm_fp2 x_f clk pa_f vddd sg13_lv_pmos w=1u l=0.13u ng=1
xm_fn1 x_f tc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm_fp3 y_f clk vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xm_fn2 y_f x_f na_f vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_fn3 na_f clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_fp4 qb_f y_f vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xm_fn4 qb_f clk nb_f vss
+ sg13_lv_nmos w=0.6u l=0.13u ng=1
xm_fn5 nb_f y_f vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xm_fn6 fb qb_f vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; output inverter
xm_fp6 fb qb_f vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1
xm_fk3 qb_f fb vddd vddd sg13_lv_pmos w=0.15u l=0.5u ng=1
xm_fk4 qb_f fb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
cw_clk clk vss 8f
.ends
