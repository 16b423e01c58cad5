* bp_bias netlist, written by cells/bp_bias/schematic.py through bondpitch.build; do not edit
* bp_bias schematic netlist from cells/bp_bias/schematic.py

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

.subckt bp_bias iovdd iovss vdd vss en bias
xmirror_in gate gate iovdd iovdd sg13_hv_pmos w=40u l=4u ng=5 m=1
xmirror_a side_a gate iovdd iovdd sg13_hv_pmos w=48u l=4u ng=6 m=1
xmirror_b side_b gate iovdd iovdd sg13_hv_pmos w=40u l=4u ng=5 m=1
xmirror_out bias gate iovdd iovdd sg13_hv_pmos w=80u l=4u ng=10 m=1
xmirror_tail tail gate iovdd iovdd sg13_hv_pmos w=16u l=4u ng=2 m=1
xdrive gate amp iovss iovss sg13_hv_nmos w=20u l=2u ng=2 m=1
xq_a iovss iovss side_a pnpMPA w=1u l=2u m=1
xq_b iovss iovss emitter_b pnpMPA w=1u l=2u m=8
xq_dummy iovss iovss iovss pnpMPA w=1u l=2u m=16
xamp_a mirror side_a tail iovdd sg13_hv_pmos w=32u l=4u ng=8 m=1
xamp_b amp side_b tail iovdd sg13_hv_pmos w=32u l=4u ng=8 m=1
xamp_dummy mirror iovdd iovdd iovdd sg13_hv_pmos w=32u l=4u ng=8 m=1
xload_a mirror mirror iovss iovss sg13_hv_nmos w=8u l=8u ng=2 m=1
xload_b amp mirror iovss iovss sg13_hv_nmos w=8u l=8u ng=2 m=1
xload_dummy_a mirror iovss iovss iovss sg13_hv_nmos w=8u l=8u ng=2 m=1
xload_dummy_b amp iovss iovss iovss sg13_hv_nmos w=8u l=8u ng=2 m=1
xcompensate iovss amp iovss iovss sg13_hv_nmos w=270u l=10u ng=27 m=1
xline bias bias iovss iovss sg13_hv_nmos w=10u l=2u ng=2 m=1
xdecouple iovss bias iovss iovss sg13_hv_nmos w=90u l=10u ng=9 m=1
xsense_p kick bias vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 m=1
xsense_n kick bias iovss iovss sg13_hv_nmos w=1u l=1u ng=1 m=1
xkick_n kick_mirror kick kick_foot iovss sg13_hv_nmos w=0.3u l=1u ng=1 m=1
xkick_en kick_foot en_h iovss iovss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xkick_in kick_mirror kick_mirror iovdd iovdd sg13_hv_pmos w=2u l=1u ng=1 m=1
xkick_out amp kick_mirror iovdd iovdd sg13_hv_pmos w=2u l=1u ng=1 m=1
xoff_gate gate en_h iovdd iovdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xoff_amp amp en_hb iovss iovss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xoff_line bias en_hb iovss iovss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xen_inv_p en_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xen_inv_n en_b en vss iovss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xshift iovdd iovss en en_b lost_q en_q en_qb bp_ls_up
xdetect iovdd iovss vdd en_hb lost ok lost_q bp_vdd_ok
xnand_p_q en_hb en_q iovdd iovdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xnand_p_ok en_hb ok iovdd iovdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xnand_n_q en_hb en_q nand_mid iovss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xnand_n_ok nand_mid ok iovss iovss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xdrive_p en_h en_hb iovdd iovdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xdrive_n en_h en_hb iovss iovss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xr_side_a_0 side_a side_a_1 iovss rppd w=1u l=13.15u m=1
xr_side_a_1 side_a_1 side_a_2 iovss rppd w=1u l=13.15u m=1
xr_side_a_2 side_a_2 side_a_3 iovss rppd w=1u l=13.15u m=1
xr_side_a_3 side_a_3 side_a_4 iovss rppd w=1u l=13.15u m=1
xr_side_a_4 side_a_4 side_a_5 iovss rppd w=1u l=13.15u m=1
xr_side_a_5 side_a_5 side_a_6 iovss rppd w=1u l=13.15u m=1
xr_side_a_6 side_a_6 side_a_7 iovss rppd w=1u l=13.15u m=1
xr_side_a_7 side_a_7 side_a_8 iovss rppd w=1u l=13.15u m=1
xr_side_a_8 side_a_8 side_a_9 iovss rppd w=1u l=13.15u m=1
xr_side_a_9 side_a_9 side_a_10 iovss rppd w=1u l=13.15u m=1
xr_side_a_10 side_a_10 side_a_11 iovss rppd w=1u l=13.15u m=1
xr_side_a_11 side_a_11 side_a_12 iovss rppd w=1u l=13.15u m=1
xr_side_a_12 side_a_12 side_a_13 iovss rppd w=1u l=13.15u m=1
xr_side_a_13 side_a_13 side_a_14 iovss rppd w=1u l=13.15u m=1
xr_side_a_14 side_a_14 side_a_15 iovss rppd w=1u l=13.15u m=1
xr_side_a_15 side_a_15 iovss iovss rppd w=1u l=13.15u m=1
xr_side_b_0 side_b side_b_1 iovss rppd w=1u l=13.15u m=1
xr_side_b_1 side_b_1 side_b_2 iovss rppd w=1u l=13.15u m=1
xr_side_b_2 side_b_2 side_b_3 iovss rppd w=1u l=13.15u m=1
xr_side_b_3 side_b_3 side_b_4 iovss rppd w=1u l=13.15u m=1
xr_side_b_4 side_b_4 side_b_5 iovss rppd w=1u l=13.15u m=1
xr_side_b_5 side_b_5 side_b_6 iovss rppd w=1u l=13.15u m=1
xr_side_b_6 side_b_6 side_b_7 iovss rppd w=1u l=13.15u m=1
xr_side_b_7 side_b_7 side_b_8 iovss rppd w=1u l=13.15u m=1
xr_side_b_8 side_b_8 side_b_9 iovss rppd w=1u l=13.15u m=1
xr_side_b_9 side_b_9 side_b_10 iovss rppd w=1u l=13.15u m=1
xr_side_b_10 side_b_10 side_b_11 iovss rppd w=1u l=13.15u m=1
xr_side_b_11 side_b_11 side_b_12 iovss rppd w=1u l=13.15u m=1
xr_side_b_12 side_b_12 side_b_13 iovss rppd w=1u l=13.15u m=1
xr_side_b_13 side_b_13 side_b_14 iovss rppd w=1u l=13.15u m=1
xr_side_b_14 side_b_14 side_b_15 iovss rppd w=1u l=13.15u m=1
xr_side_b_15 side_b_15 iovss iovss rppd w=1u l=13.15u m=1
xr_ptat_0 side_b ptat_1 iovss rppd w=1u l=13.15u m=1
xr_ptat_1 ptat_1 emitter_b iovss rppd w=1u l=13.15u m=1
.ends
