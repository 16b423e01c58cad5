tiny bench with a garbled figure
xdut supply 0 tiny_load
vsupply supply 0 {vdd}

.control
op
echo "supply_ua = 12.5.3"
.endc
.end
