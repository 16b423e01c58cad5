tiny bench that prints two figures
xdut supply 0 tiny_load
vsupply supply 0 {vdd}
vother other 0 {vddio}
rother other 0 1k

.control
op
let supply_ua = abs(i(vsupply)) * 1e6
let other_ua = abs(i(vother)) * 1e6
echo "supply_ua = $&supply_ua"
echo "other_ua = $&other_ua"
echo "other_ua = $&other_ua"
.endc
.end
