tiny bench that prints the gate voltage of one diode
xdut gate 0 tiny_diode
iforce 0 gate 10u

.control
op
let vgs_mv = v(gate) * 1e3
echo "vgs_mv = $&vgs_mv"
.endc
.end
