bp_lvds_tx upper switch alone at Vgs 1.40 V, source-body 1.6 V, Vds 0.2 V
xsw drain gate source body upper_switch
vsource source 0 1.6
vgate gate 0 3.0
vdrain drain 0 1.8
vbody body 0 0
.control
op
let on_ma = -i(vdrain) * 1e3
echo "on_ma = $&on_ma"
.endc
.end
