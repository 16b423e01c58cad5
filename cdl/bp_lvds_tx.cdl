* bp_lvds_tx netlist, written by cells/bp_lvds_tx/schematic.py through bondpitch.build; do not edit
* bp_lvds_tx schematic netlist from cells/bp_lvds_tx/schematic.py

.subckt bp_ls_up iovdd iovss en en_b reset q q_b
xset_pull q_b en iovss iovss sg13_hv_nmos w=4u l=0.45u ng=2 m=1
xclear_pull q en_b iovss iovss sg13_hv_nmos w=4u l=0.45u ng=2 m=1
xload q q_b iovdd iovdd sg13_hv_pmos w=0.3u l=2u ng=1 m=1
xload_b q_b q iovdd iovdd sg13_hv_pmos w=0.3u l=2u ng=1 m=1
xhold q q_b iovss iovss sg13_hv_nmos w=0.3u l=1u ng=1 m=1
xhold_b q_b q iovss iovss sg13_hv_nmos w=0.3u l=1u ng=1 m=1
xreset_pull q reset iovss iovss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends

.subckt bp_vdd_ok iovdd iovss vdd arm_b lost ok lost_q
xsense lost vdd iovss iovss sg13_hv_nmos w=0.9u l=0.45u ng=1 m=1
xpull lost arm_b iovdd iovdd sg13_hv_pmos w=0.3u l=4u ng=1 m=1
xkeep_high lost ok iovdd iovdd sg13_hv_pmos w=0.3u l=1.6u ng=1 m=1
xkeep_low lost ok keep_mid iovss sg13_hv_nmos w=0.3u l=10u ng=1 m=1
xkeep_low_foot keep_mid ok iovss iovss sg13_hv_nmos w=0.3u l=10u ng=1 m=1
xinvert_p ok lost iovdd iovdd sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
xinvert_n ok lost iovss iovss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xresolve_p lost_q ok iovdd iovdd sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
xresolve_n lost_q ok iovss iovss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.ends

.subckt bp_lvds_tx iovdd iovss vdd vss padp padn c2p en bias
xunit_gate unit bias iovss iovss sg13_hv_nmos w=10u l=2u ng=2 m=1
xcut diode cut_gate unit iovss sg13_hv_nmos w=20u l=1u ng=2 m=1
xdiode_main diode_mid diode iovdd iovdd sg13_hv_pmos w=90u l=1u ng=9 m=1
xdiode_cascode diode cascode_p diode_mid iovdd sg13_hv_pmos w=90u l=1u ng=9 m=1
xcut_feed cut_gate diode iovdd iovdd sg13_hv_pmos w=90u l=1u ng=9 m=1
xcut_copy cut_gate cut_gate cut_mid iovss sg13_hv_nmos w=20u l=1u ng=2 m=1
xunit_copy cut_mid cut_mid iovss iovss sg13_hv_nmos w=10u l=2u ng=2 m=1
xcut_start cut_gate en_hb iovdd iovdd sg13_hv_pmos w=0.3u l=20u ng=1 m=1
xcascode_p_diode cascode_p cascode_p iovdd iovdd sg13_hv_pmos w=4u l=1u ng=2 m=1
xcascode_p_switch cascode_p_foot en_h iovss iovss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xtop_main top_mid diode iovdd iovdd sg13_hv_pmos w=6300u l=1u ng=630 m=1
xtop_cascode top cascode_p top_mid iovdd sg13_hv_pmos w=6300u l=1u ng=630 m=1
xbottom_feed bottom_in_mid diode iovdd iovdd sg13_hv_pmos w=90u l=1u ng=9 m=1
xbottom_feed_cascode bottom_gate cascode_p bottom_in_mid iovdd sg13_hv_pmos w=90u l=1u ng=9 m=1
xbottom_diode bottom_in bottom_gate iovss iovss sg13_hv_nmos w=60u l=1u ng=6 m=1
xbottom_diode_cascode bottom_gate cascode_n bottom_in iovss sg13_hv_nmos w=60u l=0.5u ng=6 m=1
xbottom_main bottom_mid bottom_gate iovss iovss sg13_hv_nmos w=3780u l=1u ng=378 m=1
xbottom_cascode bottom cascode_n bottom_mid iovss sg13_hv_nmos w=4200u l=0.5u ng=420 m=1
xcascode_n_feed cascode_n diode iovdd iovdd sg13_hv_pmos w=20u l=1u ng=2 m=1
xcascode_n_diode cascode_n cascode_n iovss iovss sg13_hv_nmos w=1u l=2u ng=1 m=1
xupper_p top up_p padp iovss sg13_hv_nmos w=320u l=0.45u ng=32 m=1
xupper_n top up_n padn iovss sg13_hv_nmos w=320u l=0.45u ng=32 m=1
xlower_p padp down_p bottom iovss sg13_hv_nmos w=160u l=0.45u ng=16 m=1
xlower_n padn down_n bottom iovss sg13_hv_nmos w=160u l=0.45u ng=16 m=1
xsense_switch_p padp en_h sense_p iovss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
xsense_switch_n padn en_h sense_n iovss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
xreference_main reference_mid diode iovdd iovdd sg13_hv_pmos w=110u l=1u ng=11 m=1
xreference_cascode reference cascode_p reference_mid iovdd sg13_hv_pmos w=110u l=1u ng=11 m=1
xamp_source amp_tail diode iovdd iovdd sg13_hv_pmos w=20u l=1u ng=2 m=1
xpair_sense dump cm amp_tail iovdd sg13_hv_pmos w=8u l=5u ng=2 m=1
xpair_ref trim reference amp_tail iovdd sg13_hv_pmos w=8u l=5u ng=2 m=1
xload_dump dump dump iovss iovss sg13_hv_nmos w=8u l=4u ng=2 m=1
xload_trim trim dump iovss iovss sg13_hv_nmos w=8u l=4u ng=2 m=1
xcompensate iovss compensate_mid iovss iovss sg13_hv_nmos w=80u l=10u ng=8 m=1
xtrim_out bottom_mid trim iovss iovss sg13_hv_nmos w=26u l=0.5u ng=4 m=1
xpark_diode diode en_h iovdd iovdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xpark_cascode_p cascode_p en_h iovdd iovdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xoff_cut cut_gate en_hb iovss iovss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xoff_bottom bottom_gate en_hb iovss iovss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xoff_cascode_n cascode_n en_hb iovss iovss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xoff_trim trim en_hb iovss iovss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xc2p_inv_p c2p_b c2p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xc2p_inv_n c2p_b c2p vss iovss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xen_inv_p en_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xen_inv_n en_b en vss iovss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xshift iovdd iovss en en_b lost_q en_q en_qb bp_ls_up
xdetect iovdd iovss vdd en_hb lost ok lost_q bp_vdd_ok
xnand_p_q en_hb en_q iovdd iovdd sg13_hv_pmos w=5u l=0.45u ng=1 m=1
xnand_p_ok en_hb ok iovdd iovdd sg13_hv_pmos w=5u l=0.45u ng=1 m=1
xnand_n_q en_hb en_q nand_mid iovss sg13_hv_nmos w=5u l=0.45u ng=1 m=1
xnand_n_ok nand_mid ok iovss iovss sg13_hv_nmos w=5u l=0.45u ng=1 m=1
xdrive_p en_h en_hb iovdd iovdd sg13_hv_pmos w=5u l=0.45u ng=1 m=1
xdrive_n en_h en_hb iovss iovss sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1
xdata_shift iovdd iovss c2p c2p_b lost_q data_h data_hb bp_ls_up
xr_cascode_p_0 cascode_p cascode_p_1 iovss rppd w=1u l=13.15u m=1
xr_cascode_p_1 cascode_p_1 cascode_p_2 iovss rppd w=1u l=13.15u m=1
xr_cascode_p_2 cascode_p_2 cascode_p_3 iovss rppd w=1u l=13.15u m=1
xr_cascode_p_3 cascode_p_3 cascode_p_4 iovss rppd w=1u l=13.15u m=1
xr_cascode_p_4 cascode_p_4 cascode_p_5 iovss rppd w=1u l=13.15u m=1
xr_cascode_p_5 cascode_p_5 cascode_p_6 iovss rppd w=1u l=13.15u m=1
xr_cascode_p_6 cascode_p_6 cascode_p_7 iovss rppd w=1u l=13.15u m=1
xr_cascode_p_7 cascode_p_7 cascode_p_8 iovss rppd w=1u l=13.15u m=1
xr_cascode_p_8 cascode_p_8 cascode_p_9 iovss rppd w=1u l=13.15u m=1
xr_cascode_p_9 cascode_p_9 cascode_p_10 iovss rppd w=1u l=13.15u m=1
xr_cascode_p_10 cascode_p_10 cascode_p_11 iovss rppd w=1u l=13.15u m=1
xr_cascode_p_11 cascode_p_11 cascode_p_12 iovss rppd w=1u l=13.15u m=1
xr_cascode_p_12 cascode_p_12 cascode_p_13 iovss rppd w=1u l=13.15u m=1
xr_cascode_p_13 cascode_p_13 cascode_p_14 iovss rppd w=1u l=13.15u m=1
xr_cascode_p_14 cascode_p_14 cascode_p_15 iovss rppd w=1u l=13.15u m=1
xr_cascode_p_15 cascode_p_15 cascode_p_16 iovss rppd w=1u l=13.15u m=1
xr_cascode_p_16 cascode_p_16 cascode_p_17 iovss rppd w=1u l=13.15u m=1
xr_cascode_p_17 cascode_p_17 cascode_p_18 iovss rppd w=1u l=13.15u m=1
xr_cascode_p_18 cascode_p_18 cascode_p_19 iovss rppd w=1u l=13.15u m=1
xr_cascode_p_19 cascode_p_19 cascode_p_foot iovss rppd w=1u l=13.15u m=1
xr_reference_0 reference reference_1 iovss rppd w=1u l=13.15u m=1
xr_reference_1 reference_1 reference_2 iovss rppd w=1u l=13.15u m=1
xr_reference_2 reference_2 reference_3 iovss rppd w=1u l=13.15u m=1
xr_reference_3 reference_3 reference_4 iovss rppd w=1u l=13.15u m=1
xr_reference_4 reference_4 reference_5 iovss rppd w=1u l=13.15u m=1
xr_reference_5 reference_5 iovss iovss rppd w=1u l=13.15u m=1
xr_sense_p_0 sense_p sense_p_1 iovss rppd w=1u l=13.15u m=1
xr_sense_p_1 sense_p_1 sense_p_2 iovss rppd w=1u l=13.15u m=1
xr_sense_p_2 sense_p_2 cm iovss rppd w=1u l=13.15u m=1
xr_sense_n_0 sense_n sense_n_1 iovss rppd w=1u l=13.15u m=1
xr_sense_n_1 sense_n_1 sense_n_2 iovss rppd w=1u l=13.15u m=1
xr_sense_n_2 sense_n_2 cm iovss rppd w=1u l=13.15u m=1
xr_compensate_0 trim compensate_1 iovss rppd w=1u l=13.15u m=1
xr_compensate_1 compensate_1 compensate_2 iovss rppd w=1u l=13.15u m=1
xr_compensate_2 compensate_2 compensate_3 iovss rppd w=1u l=13.15u m=1
xr_compensate_3 compensate_3 compensate_4 iovss rppd w=1u l=13.15u m=1
xr_compensate_4 compensate_4 compensate_5 iovss rppd w=1u l=13.15u m=1
xr_compensate_5 compensate_5 compensate_6 iovss rppd w=1u l=13.15u m=1
xr_compensate_6 compensate_6 compensate_7 iovss rppd w=1u l=13.15u m=1
xr_compensate_7 compensate_7 compensate_8 iovss rppd w=1u l=13.15u m=1
xr_compensate_8 compensate_8 compensate_9 iovss rppd w=1u l=13.15u m=1
xr_compensate_9 compensate_9 compensate_10 iovss rppd w=1u l=13.15u m=1
xr_compensate_10 compensate_10 compensate_11 iovss rppd w=1u l=13.15u m=1
xr_compensate_11 compensate_11 compensate_mid iovss rppd w=1u l=13.15u m=1
xdrive_up_p_nor_p_data drive_up_p_nor data_hb iovdd iovdd sg13_hv_pmos w=6.64u l=0.45u ng=1 m=1
xdrive_up_p_nor_p_en drive_up_p_first en_hb drive_up_p_nor iovdd sg13_hv_pmos w=6.64u l=0.45u ng=1 m=1
xdrive_up_p_nor_n_data drive_up_p_first data_hb iovss iovss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xdrive_up_p_nor_n_en drive_up_p_first en_hb iovss iovss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xdrive_up_p_two_p drive_up_p_second drive_up_p_first iovdd iovdd sg13_hv_pmos w=13.50u l=0.45u ng=2 m=1
xdrive_up_p_two_n drive_up_p_second drive_up_p_first iovss iovss sg13_hv_nmos w=4.07u l=0.45u ng=1 m=1
xdrive_up_p_three_p up_p drive_up_p_second iovdd iovdd sg13_hv_pmos w=55.02u l=0.45u ng=6 m=1
xdrive_up_p_three_n up_p drive_up_p_second iovss iovss sg13_hv_nmos w=8.3u l=0.45u ng=1 m=1
xdrive_up_n_nor_p_data drive_up_n_nor data_h iovdd iovdd sg13_hv_pmos w=6.64u l=0.45u ng=1 m=1
xdrive_up_n_nor_p_en drive_up_n_first en_hb drive_up_n_nor iovdd sg13_hv_pmos w=6.64u l=0.45u ng=1 m=1
xdrive_up_n_nor_n_data drive_up_n_first data_h iovss iovss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xdrive_up_n_nor_n_en drive_up_n_first en_hb iovss iovss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xdrive_up_n_two_p drive_up_n_second drive_up_n_first iovdd iovdd sg13_hv_pmos w=13.50u l=0.45u ng=2 m=1
xdrive_up_n_two_n drive_up_n_second drive_up_n_first iovss iovss sg13_hv_nmos w=4.07u l=0.45u ng=1 m=1
xdrive_up_n_three_p up_n drive_up_n_second iovdd iovdd sg13_hv_pmos w=55.02u l=0.45u ng=6 m=1
xdrive_up_n_three_n up_n drive_up_n_second iovss iovss sg13_hv_nmos w=8.3u l=0.45u ng=1 m=1
xdrive_down_p_nor_p_data drive_down_p_nor data_h iovdd iovdd sg13_hv_pmos w=6.64u l=0.45u ng=1 m=1
xdrive_down_p_nor_p_en drive_down_p_first en_hb drive_down_p_nor iovdd sg13_hv_pmos w=6.64u l=0.45u ng=1 m=1
xdrive_down_p_nor_n_data drive_down_p_first data_h iovss iovss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xdrive_down_p_nor_n_en drive_down_p_first en_hb iovss iovss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xdrive_down_p_two_p drive_down_p_second drive_down_p_first iovdd iovdd sg13_hv_pmos w=13.50u l=0.45u ng=2 m=1
xdrive_down_p_two_n drive_down_p_second drive_down_p_first iovss iovss sg13_hv_nmos w=4.07u l=0.45u ng=1 m=1
xdrive_down_p_three_p down_p drive_down_p_second iovdd iovdd sg13_hv_pmos w=55.02u l=0.45u ng=6 m=1
xdrive_down_p_three_n down_p drive_down_p_second iovss iovss sg13_hv_nmos w=4.15u l=0.45u ng=1 m=1
xdrive_down_n_nor_p_data drive_down_n_nor data_hb iovdd iovdd sg13_hv_pmos w=6.64u l=0.45u ng=1 m=1
xdrive_down_n_nor_p_en drive_down_n_first en_hb drive_down_n_nor iovdd sg13_hv_pmos w=6.64u l=0.45u ng=1 m=1
xdrive_down_n_nor_n_data drive_down_n_first data_hb iovss iovss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xdrive_down_n_nor_n_en drive_down_n_first en_hb iovss iovss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xdrive_down_n_two_p drive_down_n_second drive_down_n_first iovdd iovdd sg13_hv_pmos w=13.50u l=0.45u ng=2 m=1
xdrive_down_n_two_n drive_down_n_second drive_down_n_first iovss iovss sg13_hv_nmos w=4.07u l=0.45u ng=1 m=1
xdrive_down_n_three_p down_n drive_down_n_second iovdd iovdd sg13_hv_pmos w=55.02u l=0.45u ng=6 m=1
xdrive_down_n_three_n down_n drive_down_n_second iovss iovss sg13_hv_nmos w=4.15u l=0.45u ng=1 m=1
.ends
