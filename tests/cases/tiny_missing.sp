tiny bench that forgets its figure
xdut supply 0 tiny_load
vsupply supply 0 {vdd}

.control
op
echo "other_ua = 1"
.endc
.end
