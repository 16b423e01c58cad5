bp_term gate state 1 us after vdd falls in 100 us with en following it
xdut iovdd iovss vdd vss padp padn vdd bias bp_term

* iovdd settled, vdd and en fall together from 10 us to 110 us
vio iovdd 0 {vddio}
vcore vdd 0 pwl(0 {vdd} 10u {vdd} 110u 0)
vioss iovss 0 0
vcoress vss 0 0
vbias bias 0 0.9

* Pads 100 mV apart, so that pad current shows the gate state
vp padp 0 0
vn padn 0 0.1

* The options of the term decks in benches/
.option itl1=1000
.option noopiter

.control
tran 20n 111u 0 200n
meas tran on_a find i(vp) at=9u
meas tran pad_a find i(vp) at=111u
let on_ma = abs(on_a) * 1e3
let pad_ma = abs(pad_a) * 1e3
echo "on_ma = $&on_ma"
echo "pad_ma = $&pad_ma"
.endc
.end
