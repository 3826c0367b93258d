* charge_pump
.subckt charge_pump vdda vddd vss up upb dn dnb vcp vcn icp0 icp1 icp2 icp3 preset0 preset1 vcm_ref vpre_lo vpre_hi ib_cp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* REFERENCE
xref_diode ib_cp ib_cp vdda vdda sg13_hv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u  $ L 4u for a quiet mirror, ib_cp sits near vdda - 1.2 V
xref_copy ref_gate ib_cp vdda vdda sg13_hv_pmos w=4.35u l=4u ng=1 ad=1.48p as=1.48p pd=9.38u ps=9.38u  $ 4.35u against 5u in the diode puts code 0 at 10 uA
xref_unit ref_gate ref_gate ref_switch vss sg13_hv_nmos w=1u l=2u ng=1 m=40 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 0.25 uA a unit, the unit of every DAC leg
xref_switch ref_switch vddd vss vss sg13_lv_nmos w=20u l=0.13u ng=1 ad=6.8p as=6.8p pd=40.7u ps=40.7u  $ always on, matches the leg switches

* MANTISSA 1, 1.2, 1.45, 1.75 FROM icp[1:0]
xmantissa_base mantissa ref_gate mantissa_base vss sg13_hv_nmos w=1u l=2u ng=1 m=20 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 20 units, 5 uA
xmantissa_base_switch mantissa_base vddd vss vss sg13_lv_nmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u  $ always on
xmantissa_bit0 mantissa ref_gate mantissa_b0 vss sg13_hv_nmos w=1u l=2u ng=1 m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 4 units, +0.2
xmantissa_bit0_switch mantissa_b0 icp0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 0.5u of width a unit, drops a few mV
xmantissa_bit1 mantissa ref_gate mantissa_b1 vss sg13_hv_nmos w=1u l=2u ng=1 m=9 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 9 units, +0.45
xmantissa_bit1_switch mantissa_b1 icp1 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u  $ 0.5u of width a unit
xmantissa_both mantissa ref_gate mantissa_b01a vss sg13_hv_nmos w=1u l=2u ng=1 m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 2 units when both bits are set, 1.75 in all
xmantissa_both_switch0 mantissa_b01a icp0 mantissa_b01b vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 0.5u of width a unit
xmantissa_both_switch1 mantissa_b01b icp1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 0.5u of width a unit
xmantissa_diode mantissa mantissa vdda vdda sg13_hv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u  $ 5 to 8.75 uA
xmantissa_mirror mantissa_copy mantissa vdda vdda sg13_hv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u  $ matches the diode
xmantissa_unit mantissa_copy mantissa_copy mantissa_switch vss sg13_hv_nmos w=1u l=2u ng=1 m=20 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ same unit density as ref_gate
xmantissa_switch mantissa_switch vddd vss vss sg13_lv_nmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u  $ 0.5u of width a unit

* EXPONENT 1, 2.1, 4.3, 8.9 FROM icp[3:2]
* Mantissa times exponent steps by 17 to 21 % a code, 10 to 156 uA.
xexponent_base source_gate mantissa_copy exponent_base vss sg13_hv_nmos w=1u l=2u ng=1 m=10 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 10 units, Icp/4 = 2.5 uA at code 0
xexponent_base_switch exponent_base vddd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u  $ always on
xexponent_bit2 source_gate mantissa_copy exponent_b2 vss sg13_hv_nmos w=1u l=2u ng=1 m=11 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 11 units, x2.1
xexponent_bit2_switch exponent_b2 icp2 vss vss sg13_lv_nmos w=5.5u l=0.13u ng=1 ad=1.87p as=1.87p pd=11.7u ps=11.7u  $ 0.5u of width a unit
xexponent_bit3 source_gate mantissa_copy exponent_b3 vss sg13_hv_nmos w=1u l=2u ng=1 m=33 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 33 units, x4.3
xexponent_bit3_switch exponent_b3 icp3 vss vss sg13_lv_nmos w=16.5u l=0.13u ng=1 ad=5.61p as=5.61p pd=33.7u ps=33.7u  $ 0.5u of width a unit
xexponent_both source_gate mantissa_copy exponent_b23a vss sg13_hv_nmos w=1u l=2u ng=1 m=35 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 35 units when both bits are set, x8.9
xexponent_both_switch2 exponent_b23a icp2 exponent_b23b vss sg13_lv_nmos w=35u l=0.13u ng=1 ad=11.9p as=11.9p pd=70.7u ps=70.7u  $ twice as wide, two in series
xexponent_both_switch3 exponent_b23b icp3 vss vss sg13_lv_nmos w=35u l=0.13u ng=1 ad=11.9p as=11.9p pd=70.7u ps=70.7u  $ 0.5u of width a unit

* SOURCE AND SINK MASTERS
* Each master is a quarter-size output branch with its steering switch held on, so sources and sinks mirror
* at their own drain voltages.
xsource_master source_master source_gate vdda vdda sg13_hv_pmos w=30u l=1u ng=3 ad=7.6p as=6.8p pd=41.5u ps=41.4u  $ quarter of a source
xsource_master_switch source_gate source_on source_master source_master sg13_hv_pmos w=15u l=0.45u ng=1 ad=5.1p as=5.1p pd=30.7u ps=30.7u  $ quarter of a steering switch, held on at source_on
xcopy_master copy_master source_gate vdda vdda sg13_hv_pmos w=30u l=1u ng=3 ad=7.6p as=6.8p pd=41.5u ps=41.4u  $ quarter of a source
xcopy_master_switch sink_gate source_on copy_master copy_master sg13_hv_pmos w=15u l=0.45u ng=1 ad=5.1p as=5.1p pd=30.7u ps=30.7u  $ quarter of a steering switch
xsink_master_switch sink_gate vddd sink_master vss sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u  $ quarter of a sink switch, held on at vddd
xsink_master sink_master sink_gate vss vss sg13_hv_nmos w=25u l=1u ng=2 ad=4.75p as=8.5p pd=25.8u ps=51.4u  $ quarter of a sink

* SOURCE SWITCH ON LEVEL
xsource_on_upper vdda source_on vss rppd w=0.5u l=190u  $ 100 kOhm
xsource_on_lower source_on vss vss rppd w=0.5u l=190u  $ 100 kOhm
xsource_on_cap vdda source_on cap_cmim w=10u l=10u  $ 150 fF

* HALF P
* Source and sink are steered between vcp and a dummy that the buffer holds at vcp, so neither mirror turns off.
* Both switch pairs stay saturated, which keeps source_p and sink_p still while vcp moves.
xsource_p source_p source_gate vdda vdda sg13_hv_pmos w=120u l=1u ng=12 ad=22.8p as=25.8p pd=125u ps=145u  $ W/L 120, saturated down to 0.25 V at 160 uA
xsource_line_p vcp gate_line_p source_p source_p sg13_hv_pmos w=60u l=0.45u ng=6 ad=11.4p as=14.4p pd=62.3u ps=82.9u  $ W/L 133, saturated at 160 uA with the gate at vdda/2, bulk on the source
xsource_dummy_p dummy_p gate_dummy_p source_p source_p sg13_hv_pmos w=60u l=0.45u ng=6 ad=11.4p as=14.4p pd=62.3u ps=82.9u  $ matches the line switch
xsink_line_p vcp dn_sink_line sink_p vss sg13_hv_nmos w=24u l=0.45u ng=2 ad=4.56p as=8.16p pd=24.8u ps=49.4u  $ W/L 53, leaves 0.3 V on the sink at 160 uA and vddd = 1.14 V
xsink_dummy_p dummy_p dn_sink_dummy sink_p vss sg13_hv_nmos w=24u l=0.45u ng=2 ad=4.56p as=8.16p pd=24.8u ps=49.4u  $ matches the line switch
xsink_p sink_p sink_gate vss vss sg13_hv_nmos w=100u l=1u ng=10 ad=19p as=22p pd=104u ps=124u  $ W/L 100, saturated down to 0.2 V at 160 uA
xsource_park_p dummy_p preset_off_hv source_p source_p sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ takes the source to the dummy during a preset
xsink_park_p dummy_p preset_on_hv sink_p vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ takes the sink to the dummy during a preset
* dummy buffer
xbuffer_in_p buffer_mirror_p vcp buffer_tail_p vss sg13_hv_nmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.8u ps=41.4u  $ W/L 40, short to keep its gate charge off the line
xbuffer_out_p dummy_p dummy_p buffer_tail_p vss sg13_hv_nmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.8u ps=41.4u  $ matches the input
xbuffer_load_in_p buffer_mirror_p buffer_mirror_p vdda vdda sg13_hv_pmos w=40u l=0.5u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u  $ carries up to 1.5 Icp with 0.5 V left at vcp = 1.85 V
xbuffer_load_out_p dummy_p buffer_mirror_p vdda vdda sg13_hv_pmos w=40u l=0.5u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u  $ matches the input load
xbuffer_tail_p buffer_tail_p sink_gate vss vss sg13_hv_nmos w=200u l=1u ng=20 ad=38p as=41p pd=208u ps=228u  $ 2 Icp, so the buffer can source or sink a whole Icp
xdummy_cap_p dummy_p vss cap_cmim w=26u l=26u  $ 1 pF, moves 10 mV in a 250 ps pulse at 40 uA

* HALF N
xsource_n source_n source_gate vdda vdda sg13_hv_pmos w=120u l=1u ng=12 ad=22.8p as=25.8p pd=125u ps=145u  $ as in half P
xsource_line_n vcn gate_line_n source_n source_n sg13_hv_pmos w=60u l=0.45u ng=6 ad=11.4p as=14.4p pd=62.3u ps=82.9u  $ as in half P
xsource_dummy_n dummy_n gate_dummy_n source_n source_n sg13_hv_pmos w=60u l=0.45u ng=6 ad=11.4p as=14.4p pd=62.3u ps=82.9u  $ as in half P
xsink_line_n vcn up_sink_line sink_n vss sg13_hv_nmos w=24u l=0.45u ng=2 ad=4.56p as=8.16p pd=24.8u ps=49.4u  $ as in half P
xsink_dummy_n dummy_n up_sink_dummy sink_n vss sg13_hv_nmos w=24u l=0.45u ng=2 ad=4.56p as=8.16p pd=24.8u ps=49.4u  $ as in half P
xsink_n sink_n sink_gate vss vss sg13_hv_nmos w=100u l=1u ng=10 ad=19p as=22p pd=104u ps=124u  $ as in half P
xsource_park_n dummy_n preset_off_hv source_n source_n sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ as in half P
xsink_park_n dummy_n preset_on_hv sink_n vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ as in half P
* dummy buffer
xbuffer_in_n buffer_mirror_n vcn buffer_tail_n vss sg13_hv_nmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.8u ps=41.4u  $ as in half P
xbuffer_out_n dummy_n dummy_n buffer_tail_n vss sg13_hv_nmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.8u ps=41.4u  $ as in half P
xbuffer_load_in_n buffer_mirror_n buffer_mirror_n vdda vdda sg13_hv_pmos w=40u l=0.5u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u  $ as in half P
xbuffer_load_out_n dummy_n buffer_mirror_n vdda vdda sg13_hv_pmos w=40u l=0.5u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u  $ as in half P
xbuffer_tail_n buffer_tail_n sink_gate vss vss sg13_hv_nmos w=200u l=1u ng=20 ad=38p as=41p pd=208u ps=228u  $ as in half P
xdummy_cap_n dummy_n vss cap_cmim w=26u l=26u  $ as in half P

* UP DRIVE
xdrive_up_high up_high upb vddd vss sg13g2_inv_16  $ inv_16 keeps the edge near 50 ps into 110 fF
xdrive_up_low up_low up vddd vss sg13g2_inv_16  $ as the high drive
xdrive_up_high_sink up_high_sink upb vddd vss sg13g2_inv_16  $ a second pair for the sink dividers halves the load
xdrive_up_low_sink up_low_sink up vddd vss sg13g2_inv_16  $ as the high drive

* DN DRIVE
xdrive_dn_high dn_high dnb vddd vss sg13g2_inv_16  $ as the up drive
xdrive_dn_low dn_low dn vddd vss sg13g2_inv_16  $ as the up drive
xdrive_dn_high_sink dn_high_sink dnb vddd vss sg13g2_inv_16  $ as the up drive
xdrive_dn_low_sink dn_low_sink dn vddd vss sg13g2_inv_16  $ as the up drive

* GATE DIVIDERS P
* Each steering gate is a compensated divider from a 1.2 V drive. The resistors set the DC level and the kick
* capacitor against trim plus gate sets the same ratio for the edge. A mismatch of the two ratios shows as a slow
* tail on the pump current, so retrim the kick capacitors when a switch is resized.
* The sink kicks also set the common-mode charge that each locked cycle leaves on the lines. A gate that lands off
* its DC level after an edge shifts the conducting switch's source node, and the line takes that node's charge while
* the pulse lasts. At 84 fF the sink kicks left -0.5 to -1.2 fC a cycle on each line, more than the CMFB corrects
* near its inner threshold at slow_fast_rc. They are cut to 80 fF, and 1 fF of sink kick moves the charge by
* about 0.2 fC, so retrim them against the pump deck's lock_cm_fc.
xdivider_top_gate_line_p up_low gate_line_p vss rppd w=0.5u l=190u  $ the two 100 kOhm set the gate to (drive + vdda)/2 at DC
xdivider_bottom_gate_line_p gate_line_p vdda vss rppd w=0.5u l=190u  $ 100 kOhm
xdivider_kick_gate_line_p up_low gate_line_p cap_cmim w=10u l=10u  $ 150 fF = trim + about 86 fF of switch gate, for a ratio of 1/2 at every frequency
xdivider_trim_gate_line_p gate_line_p vdda cap_cmim w=6.5u l=6.5u  $ 63 fF
xdivider_top_gate_dummy_p up_high gate_dummy_p vss rppd w=0.5u l=190u  $ 100 kOhm
xdivider_bottom_gate_dummy_p gate_dummy_p vdda vss rppd w=0.5u l=190u  $ 100 kOhm
xdivider_kick_gate_dummy_p up_high gate_dummy_p cap_cmim w=10u l=10u  $ 150 fF
xdivider_trim_gate_dummy_p gate_dummy_p vdda cap_cmim w=6.5u l=6.5u  $ 63 fF
xdivider_top_up_sink_line up_high_sink up_sink_line vss rppd w=0.5u l=190u  $ the gate sits at (drive + vddd)/2, so it swings from vddd/2 to vddd
xdivider_bottom_up_sink_line up_sink_line vddd vss rppd w=0.5u l=190u  $ 100 kOhm
xdivider_kick_up_sink_line up_high_sink up_sink_line cap_cmim w=7.3u l=7.3u  $ 80 fF, 4 fF under trim + about 46 fF of switch gate to null the common-mode charge
xdivider_trim_up_sink_line up_sink_line vddd cap_cmim w=5u l=5u  $ 38 fF
xdivider_top_up_sink_dummy up_low_sink up_sink_dummy vss rppd w=0.5u l=190u  $ 100 kOhm
xdivider_bottom_up_sink_dummy up_sink_dummy vddd vss rppd w=0.5u l=190u  $ 100 kOhm
xdivider_kick_up_sink_dummy up_low_sink up_sink_dummy cap_cmim w=7.3u l=7.3u  $ 80 fF
xdivider_trim_up_sink_dummy up_sink_dummy vddd cap_cmim w=5u l=5u  $ 38 fF

* GATE DIVIDERS N
xdivider_top_gate_line_n dn_low gate_line_n vss rppd w=0.5u l=190u  $ as in half P
xdivider_bottom_gate_line_n gate_line_n vdda vss rppd w=0.5u l=190u  $ as in half P
xdivider_kick_gate_line_n dn_low gate_line_n cap_cmim w=10u l=10u  $ as in half P
xdivider_trim_gate_line_n gate_line_n vdda cap_cmim w=6.5u l=6.5u  $ as in half P
xdivider_top_gate_dummy_n dn_high gate_dummy_n vss rppd w=0.5u l=190u  $ as in half P
xdivider_bottom_gate_dummy_n gate_dummy_n vdda vss rppd w=0.5u l=190u  $ as in half P
xdivider_kick_gate_dummy_n dn_high gate_dummy_n cap_cmim w=10u l=10u  $ as in half P
xdivider_trim_gate_dummy_n gate_dummy_n vdda cap_cmim w=6.5u l=6.5u  $ as in half P
xdivider_top_dn_sink_line dn_high_sink dn_sink_line vss rppd w=0.5u l=190u  $ 100 kOhm
xdivider_bottom_dn_sink_line dn_sink_line vddd vss rppd w=0.5u l=190u  $ 100 kOhm
xdivider_kick_dn_sink_line dn_high_sink dn_sink_line cap_cmim w=7.3u l=7.3u  $ 80 fF
xdivider_trim_dn_sink_line dn_sink_line vddd cap_cmim w=5u l=5u  $ 38 fF
xdivider_top_dn_sink_dummy dn_low_sink dn_sink_dummy vss rppd w=0.5u l=190u  $ 100 kOhm
xdivider_bottom_dn_sink_dummy dn_sink_dummy vddd vss rppd w=0.5u l=190u  $ 100 kOhm
xdivider_kick_dn_sink_dummy dn_low_sink dn_sink_dummy cap_cmim w=7.3u l=7.3u  $ 80 fF
xdivider_trim_dn_sink_dummy dn_sink_dummy vddd cap_cmim w=5u l=5u  $ 38 fF

* PRESET OUTPUT BIAS
xpreset_sink_copy preset_sink_gate ib_cp vdda vdda sg13_hv_pmos w=4.35u l=4u ng=1 ad=1.48p as=1.48p pd=9.38u ps=9.38u  $ 10 uA
xpreset_sink_diode preset_sink_gate preset_sink_gate vss vss sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ short, so the output sinks stay small on the lines

* PRESET DECODE
xinv_preset0 preset0_bar preset0 vddd vss sg13g2_inv_1  $ static, smallest cell
xinv_preset1 preset1_bar preset1 vddd vss sg13g2_inv_1  $ static, smallest cell
xnor_pump_on pump_on preset0 preset1 vddd vss sg13g2_nor2_1  $ static, smallest cell
xinv_preset_on preset_on pump_on vddd vss sg13g2_inv_1  $ static, smallest cell
xand_mid select_mid preset0 preset1_bar vddd vss sg13g2_and2_1  $ static, smallest cell
xand_low select_low preset0_bar preset1 vddd vss sg13g2_and2_1  $ static, smallest cell
xand_high select_high preset0 preset1 vddd vss sg13g2_and2_1  $ static, smallest cell
* 2.5 V enable
xenable_pull_off preset_off_hv preset_on vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ static shifter, switches only with the preset
xenable_pull_on preset_on_hv pump_on vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ as the pull-off
xenable_load_off preset_off_hv preset_on_hv vdda vdda sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ weak, so the NMOS win
xenable_load_on preset_on_hv preset_off_hv vdda vdda sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as the other load

* PRESET BUFFER P
* Two-stage Miller amplifier, biased only during a preset. The selected reference is the one whose pair has a tail.
xpreset_fb_p_mid preset_mirror_p vcp preset_tail_p_mid vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u  $ one input pair for each reference, picked by its tail
xpreset_ref_p_mid preset_drive_p vcm_ref preset_tail_p_mid vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u  $ matches its feedback device
xpreset_tail_p_mid preset_tail_p_mid ref_gate preset_switch_p_mid vss sg13_hv_nmos w=1u l=2u ng=1 m=120 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 30 uA
xpreset_select_p_mid preset_switch_p_mid select_mid vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ lv, its gate and drain stay below 1.2 V
xpreset_fb_p_low preset_mirror_p vcp preset_tail_p_low vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u  $ W/L 5
xpreset_ref_p_low preset_drive_p vpre_lo preset_tail_p_low vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u  $ matches its feedback device
xpreset_tail_p_low preset_tail_p_low ref_gate preset_switch_p_low vss sg13_hv_nmos w=1u l=2u ng=1 m=120 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 30 uA
xpreset_select_p_low preset_switch_p_low select_low vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ lv, its gate and drain stay below 1.2 V
xpreset_fb_p_high preset_mirror_p vcp preset_tail_p_high vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u  $ W/L 5
xpreset_ref_p_high preset_drive_p vpre_hi preset_tail_p_high vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u  $ matches its feedback device
xpreset_tail_p_high preset_tail_p_high ref_gate preset_switch_p_high vss sg13_hv_nmos w=1u l=2u ng=1 m=120 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 30 uA
xpreset_select_p_high preset_switch_p_high select_high vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ lv, its gate and drain stay below 1.2 V
xpreset_load_in_p preset_mirror_p preset_mirror_p vdda vdda sg13_hv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u  $ W/L 5, 15 uA
xpreset_load_out_p preset_drive_p preset_mirror_p vdda vdda sg13_hv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u  $ W/L 5, 15 uA
xpreset_off_p preset_drive_p preset_on_hv vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds the output PMOS off outside a preset
xpreset_source_p vcp preset_drive_p vdda vdda sg13_hv_pmos w=40u l=0.45u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u  $ sources the 60 uA that C1 draws at a step from low to high
xpreset_sink_p vcp preset_sink_gate preset_sink_p vss sg13_hv_nmos w=60u l=0.5u ng=6 ad=11.4p as=14.4p pd=62.3u ps=82.9u  $ 150 uA, sinks the same 60 uA
xpreset_sink_switch_p preset_sink_p preset_on vss vss sg13_hv_nmos w=20u l=0.45u ng=2 ad=3.8p as=6.8p pd=20.8u ps=41.4u  $ hv, so it leaks nothing from the line at 125 C
xpreset_zero_p preset_drive_p preset_zero_p vss rppd w=1u l=11u  $ 2.9 kOhm nulling resistor
xpreset_miller_p preset_zero_p vcp cap_cmim w=12u l=12u  $ 216 fF

* PRESET BUFFER N
xpreset_fb_n_mid preset_mirror_n vcn preset_tail_n_mid vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u  $ W/L 5
xpreset_ref_n_mid preset_drive_n vcm_ref preset_tail_n_mid vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u  $ matches its feedback device
xpreset_tail_n_mid preset_tail_n_mid ref_gate preset_switch_n_mid vss sg13_hv_nmos w=1u l=2u ng=1 m=120 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 30 uA
xpreset_select_n_mid preset_switch_n_mid select_mid vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ lv, its gate and drain stay below 1.2 V
xpreset_fb_n_low preset_mirror_n vcn preset_tail_n_low vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u  $ W/L 5
xpreset_ref_n_low preset_drive_n vpre_hi preset_tail_n_low vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u  $ matches its feedback device
xpreset_tail_n_low preset_tail_n_low ref_gate preset_switch_n_low vss sg13_hv_nmos w=1u l=2u ng=1 m=120 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 30 uA
xpreset_select_n_low preset_switch_n_low select_low vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ lv, its gate and drain stay below 1.2 V
xpreset_fb_n_high preset_mirror_n vcn preset_tail_n_high vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u  $ W/L 5
xpreset_ref_n_high preset_drive_n vpre_lo preset_tail_n_high vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u  $ matches its feedback device
xpreset_tail_n_high preset_tail_n_high ref_gate preset_switch_n_high vss sg13_hv_nmos w=1u l=2u ng=1 m=120 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 30 uA
xpreset_select_n_high preset_switch_n_high select_high vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ lv, its gate and drain stay below 1.2 V
xpreset_load_in_n preset_mirror_n preset_mirror_n vdda vdda sg13_hv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u  $ as in buffer P
xpreset_load_out_n preset_drive_n preset_mirror_n vdda vdda sg13_hv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u  $ as in buffer P
xpreset_off_n preset_drive_n preset_on_hv vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as in buffer P
xpreset_source_n vcn preset_drive_n vdda vdda sg13_hv_pmos w=40u l=0.45u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u  $ as in buffer P
xpreset_sink_n vcn preset_sink_gate preset_sink_n vss sg13_hv_nmos w=60u l=0.5u ng=6 ad=11.4p as=14.4p pd=62.3u ps=82.9u  $ as in buffer P
xpreset_sink_switch_n preset_sink_n preset_on vss vss sg13_hv_nmos w=20u l=0.45u ng=2 ad=3.8p as=6.8p pd=20.8u ps=41.4u  $ as in buffer P
xpreset_zero_n preset_drive_n preset_zero_n vss rppd w=1u l=11u  $ as in buffer P
xpreset_miller_n preset_zero_n vcn cap_cmim w=12u l=12u  $ as in buffer P

.ends
