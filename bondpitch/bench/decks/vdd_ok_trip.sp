bp_vdd_ok trip points in a slow vdd ramp
xdetect iovdd iovss vdd arm_b lost ok bp_vdd_ok
vio iovdd 0 {vddio}
vioss iovss 0 0
ehalf half 0 iovdd 0 0.5

* vdd ramps up with the pull-up disarmed, then down with it armed
vcore vdd 0 pwl(0 0 10u 0 110u {vdd} 130u {vdd} 230u 0)
varm arm_b 0 pwl(0 0 5u 0 5.1u {vddio} 120u {vddio} 120.1u 0)

.control
tran 50n 240u 0 100n
meas tran rise_v find v(vdd) when v(lost)=v(half) fall=1
meas tran fall_v find v(vdd) when v(lost)=v(half) rise=last
meas tran armed_a find i(vio) at=125u
let armed_ua = abs(armed_a) * 1e6
echo "rise_trip_v = $&rise_v"
echo "fall_trip_v = $&fall_v"
echo "armed_ua = $&armed_ua"
.endc
.end
