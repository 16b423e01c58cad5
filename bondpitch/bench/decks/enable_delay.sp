bp_term delay from en to the gate drives, en_h for the NMOS and pgate for the PMOS
xdut iovdd iovss vdd vss padp padn en bias bp_term
vio iovdd 0 {vddio}
vcore vdd 0 {vdd}
vioss iovss 0 0
vcoress vss 0 0
vbias bias 0 0.9
ven en 0 pwl(0 0 1u 0 1.0001u {vdd} 3u {vdd} 3.0001u 0)
vp padp 0 1.25
vn padn 0 1.15
.option itl1=1000

.control
tran 100p 5u 0 1n

* Take both thresholds at half of each supply
let core_half = 0.5 * v(vdd)[0]
let io_half = 0.5 * v(iovdd)[0]
set core_v = $&core_half
set io_v = $&io_half
meas tran on_h trig v(en) val=$core_v rise=1 targ v(xdut.en_h) val=$io_v rise=1
meas tran off_h trig v(en) val=$core_v fall=1 targ v(xdut.en_h) val=$io_v fall=1
meas tran on_p trig v(en) val=$core_v rise=1 targ v(xdut.pgate) val=$io_v fall=1
meas tran off_p trig v(en) val=$core_v fall=1 targ v(xdut.pgate) val=$io_v rise=1
let on_ns = on_h * 1e9
let off_ns = off_h * 1e9
let pgate_on_ns = on_p * 1e9
let pgate_off_ns = off_p * 1e9
echo "on_ns = $&on_ns"
echo "off_ns = $&off_ns"
echo "pgate_on_ns = $&pgate_on_ns"
echo "pgate_off_ns = $&pgate_off_ns"
.endc
.end
