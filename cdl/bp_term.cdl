* bp_term netlist, written by cells/bp_term/schematic.py through bondpitch.build; do not edit
* bp_term schematic netlist from cells/bp_term/schematic.py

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

.subckt bp_term iovdd iovss vdd vss padp padn en bias
xgate_n side_p en_h side_n iovss sg13_hv_nmos w=400u l=0.45u ng=40 m=1
xgate_p_p well pgate side_p well sg13_hv_pmos w=1600u l=0.4u ng=160 m=1
xgate_p_n side_n pgate well well sg13_hv_pmos w=1600u l=0.4u ng=160 m=1
xpgate_down pgate en_h iovss iovss sg13_hv_nmos w=5u l=0.45u ng=1 m=1
xpgate_up pgate_mid en_h iovdd iovdd sg13_hv_pmos w=10u l=0.45u ng=2 m=1
xpgate_block pgate well pgate_mid pgate sg13_hv_pmos w=10u l=0.45u ng=2 m=1
xpgate_track pgate iovdd well well sg13_hv_pmos w=5u l=0.45u ng=1 m=1
xr_p padp side_p iovss rppd w=10u l=6.6u m=4
xr_n side_n padn iovss rppd w=10u l=6.6u m=4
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
.ends
