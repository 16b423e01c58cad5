bp_vdd_ok trip points in bp_term, vdd ramped slowly with en following it
xdut iovdd iovss vdd vss padp padn vdd bias bp_term

* iovdd ramps up first, so that the operating point has every supply at 0 V and the detector starts as in a
* ring that powers up before its core
vio iovdd 0 pwl(0 0 1u {vddio})
vioss iovss 0 0
vcoress vss 0 0
vbias bias 0 0.9
ehalf half 0 iovdd 0 0.5

* vdd and en rise together in 100 us, stay, and fall together in 100 us
* The pull-up is disarmed while vdd rises, because en_hb stays high until the shifter has set, and armed once
* it has, so each trip is taken with the loop of the enable block closed.
vcore vdd 0 pwl(0 0 10u 0 110u {vdd} 130u {vdd} 230u 0)

* Pads held at 1.2 V through 50 ohm each, so that the gate switches no current
vcm cm 0 1.2
rp cm padp 50
rn cm padn 50

.option itl1=1000

.control
tran 50n 240u 0 100n
meas tran rise_v find v(vdd) when v(xdut.lost)=v(half) fall=1 td=5u
meas tran fall_v find v(vdd) when v(xdut.lost)=v(half) rise=last
meas tran armed_a find i(vio) at=125u
let armed_ua = abs(armed_a) * 1e6
echo "rise_trip_v = $&rise_v"
echo "fall_trip_v = $&fall_v"
echo "armed_ua = $&armed_ua"
.endc
.end
