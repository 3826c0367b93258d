* cmfb
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt cmfb vdda vddd vss vcp vcn vcm_ref vwin_lo vwin_hi vin_lo vin_hi ib_cm force on

* BIAS
xbias_diode ib_cm ib_cm vdda vdda sg13_hv_pmos w=2u l=2u m=5 ad=0.68p as=0.68p pd=4.7u ps=4.7u   $ 2 uA a unit, long for matching
xbias_nmos_feed nbias_gate ib_cm vdda vdda sg13_hv_pmos w=2u l=2u m=5 ad=0.68p as=0.68p pd=4.7u ps=4.7u   $ 10 uA
xbias_nmos_diode nbias_gate nbias_gate vss vss sg13_hv_nmos w=4u l=1u m=2 ad=1.36p as=1.36p pd=8.7u ps=8.7u   $ 5 uA a unit, wide for a low saturation voltage
xbias_lv_feed lv_bias_gate nbias_gate vss vss sg13_hv_nmos w=1.6u l=1u ad=0.54p as=0.54p pd=4.1u ps=4.1u   $ 2 uA
xbias_lv_diode lv_bias_gate lv_bias_gate vddd vddd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.7u ps=2.7u   $ long lv device for the comparator loads

* COMMON-MODE SENSE
* Followers and the resistor tap average the lines on gates only. The tap is 210 kOhm a side so
* that the follower currents stay within 12% of each other at vd = 0.6 V. The sensed common mode
* then moves about 3 mV at the lines, and most of that is the followers' body effect, which no
* larger resistor removes. The sense has a gain of about 0.8, so comparator offsets count 1.25
* times at the lines.
xfollow_p vdda vcp sense_p vss sg13_hv_nmos w=10u l=1u m=2 ad=3.4p as=3.4p pd=21u ps=21u   $ two replica fingers, wide for a low drop at 1.05 V lines
xfollow_n vdda vcn sense_n vss sg13_hv_nmos w=10u l=1u m=2 ad=3.4p as=3.4p pd=21u ps=21u
xsink_p sense_p nbias_gate vss vss sg13_hv_nmos w=4u l=1u m=2 ad=1.36p as=1.36p pd=8.7u ps=8.7u   $ 10 uA, still saturated at 0.23 V
xsink_n sense_n nbias_gate vss vss sg13_hv_nmos w=4u l=1u m=2 ad=1.36p as=1.36p pd=8.7u ps=8.7u
xaverage_p sense_p sense vss rppd w=0.5u l=400u   $ 800 squares, 210 kOhm
xaverage_n sense sense_n vss rppd w=0.5u l=400u

* THRESHOLD REPLICAS
* Each replica is half a sense follower at half its current, so the gate-source drops match.
xreplica_ref vdda vcm_ref ref_s vss sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=21u ps=21u
xreplica_win_lo vdda vwin_lo win_lo_s vss sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=21u ps=21u
xreplica_win_hi vdda vwin_hi win_hi_s vss sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=21u ps=21u
xreplica_in_lo vdda vin_lo in_lo_s vss sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=21u ps=21u
xreplica_in_hi vdda vin_hi in_hi_s vss sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=21u ps=21u
xsink_ref ref_s nbias_gate vss vss sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.7u ps=8.7u   $ 5 uA
xsink_win_lo win_lo_s nbias_gate vss vss sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.7u ps=8.7u
xsink_win_hi win_hi_s nbias_gate vss vss sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.7u ps=8.7u
xsink_in_lo in_lo_s nbias_gate vss vss sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.7u ps=8.7u
xsink_in_hi in_hi_s nbias_gate vss vss sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.7u ps=8.7u

* WINDOW COMPARATORS
* Each output is high when the first input is below the second.
* above vwin_hi
xcomp_win_hi_tail cwh_tail ib_cm vdda vdda sg13_hv_pmos w=2u l=2u m=2 ad=0.68p as=0.68p pd=4.7u ps=4.7u   $ 4 uA
xcomp_win_hi_in1 cwh_d1 win_hi_s cwh_tail vdda sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.7u ps=8.7u   $ weak inversion for gain
xcomp_win_hi_in2 cwh_d2 sense cwh_tail vdda sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.7u ps=8.7u
xcomp_win_hi_ld1 cwh_d1 cwh_d1 vss vss sg13_hv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.7u ps=1.7u   $ small, keeps the first node light
xcomp_win_hi_ld2 cwh_d2 cwh_d1 vss vss sg13_hv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.7u ps=1.7u
xcomp_win_hi_gain above_win cwh_d2 vss vss sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.7u ps=2.7u   $ twice a load device, 4 uA at the load's drop
xcomp_win_hi_pull above_win lv_bias_gate vddd vddd sg13_lv_pmos w=1u l=1u m=2 ad=0.34p as=0.34p pd=2.7u ps=2.7u   $ 4 uA, output swings on vddd

* below vwin_lo
xcomp_win_lo_tail cwl_tail ib_cm vdda vdda sg13_hv_pmos w=2u l=2u m=2 ad=0.68p as=0.68p pd=4.7u ps=4.7u
xcomp_win_lo_in1 cwl_d1 sense cwl_tail vdda sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.7u ps=8.7u
xcomp_win_lo_in2 cwl_d2 win_lo_s cwl_tail vdda sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.7u ps=8.7u
xcomp_win_lo_ld1 cwl_d1 cwl_d1 vss vss sg13_hv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.7u ps=1.7u
xcomp_win_lo_ld2 cwl_d2 cwl_d1 vss vss sg13_hv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.7u ps=1.7u
xcomp_win_lo_gain below_win cwl_d2 vss vss sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xcomp_win_lo_pull below_win lv_bias_gate vddd vddd sg13_lv_pmos w=1u l=1u m=2 ad=0.34p as=0.34p pd=2.7u ps=2.7u

* above vin_hi
xcomp_in_hi_tail cih_tail ib_cm vdda vdda sg13_hv_pmos w=2u l=2u m=2 ad=0.68p as=0.68p pd=4.7u ps=4.7u
xcomp_in_hi_in1 cih_d1 in_hi_s cih_tail vdda sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.7u ps=8.7u
xcomp_in_hi_in2 cih_d2 sense cih_tail vdda sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.7u ps=8.7u
xcomp_in_hi_ld1 cih_d1 cih_d1 vss vss sg13_hv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.7u ps=1.7u
xcomp_in_hi_ld2 cih_d2 cih_d1 vss vss sg13_hv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.7u ps=1.7u
xcomp_in_hi_gain above_in cih_d2 vss vss sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xcomp_in_hi_pull above_in lv_bias_gate vddd vddd sg13_lv_pmos w=1u l=1u m=2 ad=0.34p as=0.34p pd=2.7u ps=2.7u

* below vin_lo
xcomp_in_lo_tail cil_tail ib_cm vdda vdda sg13_hv_pmos w=2u l=2u m=2 ad=0.68p as=0.68p pd=4.7u ps=4.7u
xcomp_in_lo_in1 cil_d1 sense cil_tail vdda sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.7u ps=8.7u
xcomp_in_lo_in2 cil_d2 in_lo_s cil_tail vdda sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.7u ps=8.7u
xcomp_in_lo_ld1 cil_d1 cil_d1 vss vss sg13_hv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.7u ps=1.7u
xcomp_in_lo_ld2 cil_d2 cil_d1 vss vss sg13_hv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.7u ps=1.7u
xcomp_in_lo_gain below_in cil_d2 vss vss sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xcomp_in_lo_pull below_in lv_bias_gate vddd vddd sg13_lv_pmos w=1u l=1u m=2 ad=0.34p as=0.34p pd=2.7u ps=2.7u

* WINDOW LATCH
xoutside outside above_win below_win vddd vss sg13g2_or2_1
xinside inside above_in below_in vddd vss sg13g2_nor2_1
xhold held held_b inside vddd vss sg13g2_nor2_1
xhold_b held_b outside held vddd vss sg13g2_nor2_1
xenable enable held force vddd vss sg13g2_or2_1
xenable_b enable_b enable vddd vss sg13g2_inv_1
xon_buffer on enable vddd vss sg13g2_buf_1

* LEVEL SHIFTER
xshift_down_1 enable_hv_b enable vss vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.7u ps=4.7u   $ overpowers the pmos at vddd = 1.14 V
xshift_down_2 enable_hv enable_b vss vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.7u ps=4.7u
xshift_up_1 enable_hv_b enable_hv vdda vdda sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.7u ps=1.7u   $ weak
xshift_up_2 enable_hv enable_hv_b vdda vdda sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.7u ps=1.7u

* CORRECTION TRANSCONDUCTOR
xgm_tail gm_tail_d ib_cm vdda vdda sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.7u ps=4.7u   $ 2 uA, so 0.7 uA a line at full steering
xgm_switch gm_tail enable_hv_b gm_tail_d vdda sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u   $ opens the tail while off
xgm_in_sense source_d sense gm_tail vdda sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.7u ps=8.7u   $ steers fully at about 100 mV
xgm_in_ref sink_gate ref_s gm_tail vdda sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.7u ps=8.7u

* SOURCING PATH
xsource_diode source_d source_d vss vss sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.7u ps=4.7u   $ long, as the line mirrors
xsource_turn source_pgate source_d vss vss sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.7u ps=4.7u   $ 1:1
xsource_pdiode source_pgate source_pgate vdda vdda sg13_hv_pmos w=2u l=4u m=2 ad=0.68p as=0.68p pd=4.7u ps=4.7u
xsource_p vcp source_pgate vdda vdda sg13_hv_pmos w=1.4u l=4u ad=0.48p as=0.48p pd=3.5u ps=3.5u   $ 0.35 of the diode, long against the line swing
xsource_n vcn source_pgate vdda vdda sg13_hv_pmos w=1.4u l=4u ad=0.48p as=0.48p pd=3.5u ps=3.5u

* SINKING PATH
xsink_diode sink_gate sink_gate vss vss sg13_hv_nmos w=2u l=4u m=2 ad=0.68p as=0.68p pd=4.7u ps=4.7u
xsink_line_p vcp sink_gate vss vss sg13_hv_nmos w=1.4u l=4u ad=0.48p as=0.48p pd=3.5u ps=3.5u   $ 0.35 of the diode
xsink_line_n vcn sink_gate vss vss sg13_hv_nmos w=1.4u l=4u ad=0.48p as=0.48p pd=3.5u ps=3.5u

* OFF CLAMPS
* Clamp every mirror gate to its rail while off, so the line devices see zero gate drive and no
* series switch sits on the lines to share charge with them. The pair's common source is
* clamped too. With the tail switch open it touched only off devices, and at -40 C their
* leakage was too small to set it, so the operating point had no unique solution.
xclamp_source source_d enable_b vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u   $ small, only holds a gate
xclamp_sink sink_gate enable_b vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xclamp_pgate source_pgate enable_hv vdda vdda sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xclamp_tail gm_tail enable_hv_b vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u   $ holds the pair off
.ends
