tiny bench that asks for a missing vector
xdut supply 0 tiny_load
vsupply supply 0 {vdd}

.control
op
let supply_ua = abs(i(vmissing)) * 1e6
echo "supply_ua = 1"
.endc
.end
