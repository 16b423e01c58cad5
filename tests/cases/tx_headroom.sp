bp_lvds_tx source headroom: drain voltage and saturation voltage of each source device, bp_bias in the fixture
xbias iovdd_bias iovss vdd vss en bias bp_bias
xdut iovdd iovss vdd vss padp padn c2p en bias bp_lvds_tx
vio iovdd 0 {vddio}
viobias iovdd_bias 0 {vddio}
vcore vdd 0 {vdd}
vioss iovss 0 0
vcoress vss 0 0
ven en 0 {vdd}
vdata c2p 0 {vdd}
vprobep padp loadp 0
vproben padn loadn 0
rload loadp loadn 100
.option klu reltol=1e-5 rshunt=1e13
* Operating point as tx_dc finds it, then each device's vds and vdss
.control
optran 0 0 0 2n 10u 2u
op
let tail = i(vprobep)*1e3
echo "load_ma = $&tail"
print v(xdut.top) v(xdut.bottom) v(padp) v(padn) v(xdut.top_gate) v(xdut.cascode_p) v(xdut.cascode_n) v(xdut.cascode_tap)
print @n.xdut.xdiode_main.nsg13_hv_pmos[vds] @n.xdut.xdiode_main.nsg13_hv_pmos[vdss] @n.xdut.xdiode_main.nsg13_hv_pmos[vgs] @n.xdut.xdiode_main.nsg13_hv_pmos[vth]
print @n.xdut.xtop_main.nsg13_hv_pmos[vds] @n.xdut.xtop_main.nsg13_hv_pmos[vdss] @n.xdut.xtop_main.nsg13_hv_pmos[vgs] @n.xdut.xtop_main.nsg13_hv_pmos[ids]
print @n.xdut.xtop_cascode.nsg13_hv_pmos[vds] @n.xdut.xtop_cascode.nsg13_hv_pmos[vdss] @n.xdut.xtop_cascode.nsg13_hv_pmos[vgs]
print @n.xdut.xbottom_main.nsg13_hv_nmos[vds] @n.xdut.xbottom_main.nsg13_hv_nmos[vdss] @n.xdut.xbottom_main.nsg13_hv_nmos[vgs] @n.xdut.xbottom_main.nsg13_hv_nmos[ids]
print @n.xdut.xbottom_cascode.nsg13_hv_nmos[vds] @n.xdut.xbottom_cascode.nsg13_hv_nmos[vdss] @n.xdut.xbottom_cascode.nsg13_hv_nmos[vgs]
print @n.xdut.xbottom_diode.nsg13_hv_nmos[vds] @n.xdut.xbottom_diode.nsg13_hv_nmos[vdss] @n.xdut.xbottom_diode.nsg13_hv_nmos[vgs]
print @n.xdut.xtop_diode.nsg13_hv_pmos[vds] @n.xdut.xtop_diode.nsg13_hv_pmos[vdss] @n.xdut.xtop_diode.nsg13_hv_pmos[vgs] @n.xdut.xtop_diode.nsg13_hv_pmos[ids]
print @n.xdut.xtop_diode_cascode.nsg13_hv_pmos[vds] @n.xdut.xtop_diode_cascode.nsg13_hv_pmos[vdss] @n.xdut.xtop_diode_cascode.nsg13_hv_pmos[vgs] @n.xdut.xtop_diode_cascode.nsg13_hv_pmos[ids]
print @n.xdut.xtop_feed.nsg13_hv_nmos[vds] @n.xdut.xtop_feed.nsg13_hv_nmos[vdss] @n.xdut.xtop_feed.nsg13_hv_nmos[vgs] @n.xdut.xtop_feed.nsg13_hv_nmos[ids]
print @n.xdut.xtop_feed_cascode.nsg13_hv_nmos[vds] @n.xdut.xtop_feed_cascode.nsg13_hv_nmos[vdss] @n.xdut.xtop_feed_cascode.nsg13_hv_nmos[vgs] @n.xdut.xtop_feed_cascode.nsg13_hv_nmos[ids]
print @n.xdut.xbottom_feed.nsg13_hv_pmos[vds] @n.xdut.xbottom_feed.nsg13_hv_pmos[vdss] @n.xdut.xbottom_feed.nsg13_hv_pmos[vgs] @n.xdut.xbottom_feed.nsg13_hv_pmos[ids]
print @n.xdut.xbottom_feed_cascode.nsg13_hv_pmos[vds] @n.xdut.xbottom_feed_cascode.nsg13_hv_pmos[vdss] @n.xdut.xbottom_feed_cascode.nsg13_hv_pmos[vgs] @n.xdut.xbottom_feed_cascode.nsg13_hv_pmos[ids]
print @n.xdut.xbottom_diode_cascode.nsg13_hv_nmos[vds] @n.xdut.xbottom_diode_cascode.nsg13_hv_nmos[vdss] @n.xdut.xbottom_diode_cascode.nsg13_hv_nmos[vgs] @n.xdut.xbottom_diode_cascode.nsg13_hv_nmos[ids]
print @n.xdut.xdiode_cascode.nsg13_hv_pmos[vds] @n.xdut.xdiode_cascode.nsg13_hv_pmos[vdss] @n.xdut.xdiode_cascode.nsg13_hv_pmos[vgs] @n.xdut.xdiode_cascode.nsg13_hv_pmos[ids]
.endc
.end
