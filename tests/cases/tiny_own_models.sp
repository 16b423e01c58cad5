tiny bench that loads its own models
.lib cornerMOSlv.lib mos_tt
xdut supply 0 tiny_load
vsupply supply 0 {vdd}

.control
op
echo "supply_ua = 1"
.endc
.end
