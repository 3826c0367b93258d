* pfd
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt pfd vddd vss ref fb up upb dn dnb wide

* PHASE FLOPS
xflopup qup qupn ref vddd rstb vddd vss sg13g2_dfrbp_1
xflopdn qdn qdnn fb vddd rstb vddd vss sg13g2_dfrbp_1

* RESET DELAY
* Kit gates slow down by 2:1 from fast to slow, as wide as the allowed pulse range. Most of
* the delay is therefore an rhigh and cmim stage, whose RC moves by less because rhigh falls
* with temperature. The reset is taken from Q_N so that its state-dependent load stays off
* the Q edges that set the pulse widths. The dummy swaps the pins to balance the load.
xboth rst qupn qdnn vddd vss sg13g2_nor2_2
xbothdummy rstdummy qdnn qupn vddd vss sg13g2_nor2_2
xrstres rst rstslow vss rhigh w=0.5u l=2.8u  ; 8.6 kOhm, several times the gate drive
xrstcap rstslow vss cap_cmim w=2.9u l=2.9u  ; 12.6 fF
xrstbuf rstb rstslow vddd vss sg13g2_inv_2

* OUTPUT GATING
* The flop's own reset to Q takes about 250 ps at typical, too long for the pulse window.
* up and dn are therefore cut by rstb here, and the flops are cleared behind them.
* qup and qdn are delayed before the gate, which takes a gate delay off the pulse and
* leaves it to the RC. rstb rises well after the delayed Q has fallen, so no glitch follows.
xlagup1 qupl1 qup vddd vss sg13g2_inv_1
xlagup2 qupl2 qupl1 vddd vss sg13g2_inv_1
xlagup3 qupl3 qupl2 vddd vss sg13g2_inv_1
xlagup4 qupd qupl3 vddd vss sg13g2_inv_1
xlagdn1 qdnl1 qdn vddd vss sg13g2_inv_1
xlagdn2 qdnl2 qdnl1 vddd vss sg13g2_inv_1
xlagdn3 qdnl3 qdnl2 vddd vss sg13g2_inv_1
xlagdn4 qdnd qdnl3 vddd vss sg13g2_inv_1
xgateup upn qupd rstb vddd vss sg13g2_nand2_2
xgatedn dnn qdnd rstb vddd vss sg13g2_nand2_2

* UP SPLITTER
* The gate drives one inverter only, so that upn settles well inside the shortest pulse.
xdriveup upa upn vddd vss sg13g2_inv_4
xpassupn upbpass vddd upa vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u  ; matched to xbufup on the rising edge of upb
xpassupp upbpass vss upa vddd sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u  ; matched to xbufup on the falling edge of upb
xupb upb upbpass vddd vss sg13g2_inv_4
xbufup upc upa vddd vss sg13g2_inv_2
xup up upc vddd vss sg13g2_inv_4

* DN SPLITTER
xdrivedn dna dnn vddd vss sg13g2_inv_4
xpassdnn dnbpass vddd dna vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xpassdnp dnbpass vss dna vddd sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
xdnb dnb dnbpass vddd vss sg13g2_inv_4
xbufdn dnc dna vddd vss sg13g2_inv_2
xdn dn dnc vddd vss sg13g2_inv_4

* WIDE DETECTOR
* actn is low while up or dn is high. late follows it through an RC and rises only when the
* pulse has lasted for the window. The end of the pulse clocks late into the flop, and wide
* is the OR of both, so wide rises a window after the leading edge, clears at the end of the
* first pulse below the window, and also rises when an edge is missing altogether.
xany actn up dn vddd vss sg13g2_nor2_1
xanydummy actdummy dn up vddd vss sg13g2_nor2_1
xanyloadb actloadb upb dnb vddd vss sg13g2_nor2_1  ; upb and dnb carry the same load as up and dn
xanyloadbdummy actloadbdummy dnb upb vddd vss sg13g2_nor2_1
xwideres actn actslow vss rhigh w=0.5u l=9.2u  ; 28 kOhm
xwidecap actslow vss cap_cmim w=4.5u l=4.5u  ; 30 fF
xwidelate late actslow vddd vss sg13g2_inv_1
xflopwide held heldn actn late vddd vddd vss sg13g2_dfrbp_1
xwide wide held late vddd vss sg13g2_or2_1

.ends
