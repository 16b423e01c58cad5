bp_term iovdd current after vdd loss and iovdd ramps
* Three copies run side by side, each with its own supplies.
xdut1 iovdd1 iovss vdd1 vss padp1 padn1 en1 bias bp_term
xdut2 iovdd2 iovss vdd2 vss padp2 padn2 en2 bias bp_term
xdut3 iovdd3 iovss vdd3 vss padp3 padn3 en3 bias bp_term

* Shared grounds and bias
vioss iovss 0 0
vcoress vss 0 0
vbias bias 0 0.9

* Copy 1 is enabled at 1 us, then vdd and en fall together at 3 us
vio1 iovdd1 0 {vddio}
vcore1 vdd1 0 pwl(0 {vdd} 3u {vdd} 3.01u 0)
ven1 en1 0 pwl(0 0 1u 0 1.01u {vdd} 3u {vdd} 3.01u 0)

* Copy 2 sees a 10 ns iovdd ramp with vdd at 0
vio2 iovdd2 0 pwl(0 0 100n 0 110n {vddio})
vcore2 vdd2 0 0
ven2 en2 0 0

* Copy 3 sees a 1 ms iovdd ramp with vdd at 0
vio3 iovdd3 0 pwl(0 0 1u 0 1.001m {vddio})
vcore3 vdd3 0 0
ven3 en3 0 0

* Pads 100 mV apart, so that pad current shows the gate state
vpadp1 padp1 0 1.25
vpadn1 padn1 0 1.15
vpadp2 padp2 0 1.25
vpadn2 padn2 0 1.15
vpadp3 padp3 0 1.25
vpadn3 padn3 0 1.15

* Allow more Newton steps for the operating point
* At -40 C the floating gate well defeats the default limit, and the transient fallback can leave currents unsettled at the microampere level.
.option itl1=1000

.control
* Run the fast cases with a 2 ns step limit
tran 1n 4.1u 0 2n

* Average iovdd over the last 50 ns before each reading, because the transient current carries step noise
meas tran loss_avg avg i(vio1) from=3.96u to=4.01u > meas.log
meas tran ramp_avg avg i(vio2) from=1.06u to=1.11u > meas.log
meas tran on_pad find i(vpadp1) at=2.9u > meas.log
meas tran loss_pad find i(vpadp1) at=4.01u > meas.log
meas tran ramp_pad find i(vpadp2) at=1.11u > meas.log
let loss_ua = abs(loss_avg) * 1e6
let ramp_ua = abs(ramp_avg) * 1e6
echo "iovdd_ua = $&loss_ua"
echo "iovdd_ua = $&ramp_ua"

* Check the gate state through the pads
if abs(on_pad) < 1e-4
  echo "Error: copy 1 was not enabled before vdd fell"
end
if abs(loss_pad) > 1e-6
  echo "Error: copy 1 kept its gate on after vdd fell"
end
if abs(ramp_pad) > 1e-6
  echo "Error: copy 2 came up with its gate on"
end

* Run the slow ramp with a coarse step limit
tran 10n 1.002m 0 200n
meas tran slow_avg avg i(vio3) from=1.0015m to=1.002m > meas.log
meas tran slow_pad find i(vpadp3) at=1.0019m > meas.log
let slow_ua = abs(slow_avg) * 1e6
echo "iovdd_ua = $&slow_ua"
if abs(slow_pad) > 1e-6
  echo "Error: copy 3 came up with its gate on"
end
.endc
.end
