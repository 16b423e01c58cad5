bp_term gate state after vdd rises with en following it
xdut iovdd iovss vdd vss padp padn vdd bias bp_term

* iovdd settled, vdd and en rise together from 10 us to 20 us
vio iovdd 0 {vddio}
vcore vdd 0 pwl(0 0 10u 0 20u {vdd})
vioss iovss 0 0
vcoress vss 0 0
vbias bias 0 0.9

* Pads 100 mV apart, so that pad current shows the gate state
vp padp 0 0
vn padn 0 0.1

* Allow more Newton steps for the operating point, which holds the latches of the enable path with vdd at 0
.option itl1=1000

.control
tran 20n 60u 0 50n
meas tran pad_a find i(vp) at=59u
let pad_ma = abs(pad_a) * 1e3
echo "pad_ma = $&pad_ma"
.endc
.end
