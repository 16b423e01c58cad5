bp_bias line sharing between two consumers
xdut iovdd iovss vdd vss en bias bp_bias

* Supplies and enable
vio iovdd 0 {vddio}
vcore vdd 0 {vdd}
vioss iovss 0 0
vcoress vss 0 0
ven en 0 {vdd}

* Two consumer stand-ins, a unit gate switched into a local diode each
xunit_live drain_live bias iovss iovss sg13_hv_nmos w=10u l=2u ng=2 m=1
xswitch_live drain_live iovdd diode_live iovss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xdiode_live diode_live diode_live iovdd iovdd sg13_hv_pmos w=16u l=2u ng=2 m=1
xcopy_live sink diode_live iovdd iovdd sg13_hv_pmos w=16u l=2u ng=2 m=1
vsink sink 0 1.2

xunit_toggled drain_toggled bias iovss iovss sg13_hv_nmos w=10u l=2u ng=2 m=1
xswitch_toggled drain_toggled en_toggled diode_toggled iovss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xdiode_toggled diode_toggled diode_toggled iovdd iovdd sg13_hv_pmos w=16u l=2u ng=2 m=1

* Second consumer leaves standby at 20 us and enters it at 40 us, with 1 ns edges
ven_toggled en_toggled 0 pwl(0 0 20u 0 20.001u {vddio} 40u {vddio} 40.001u 0)

.control
tran 0.5n 60u 0 2n
meas tran settled avg i(vsink) from=18u to=20u > meas.log
meas tran lowest min i(vsink) from=20u to=60u > meas.log
meas tran highest max i(vsink) from=20u to=60u > meas.log
let live_ua = settled * 1e6
let low_pct = (lowest / settled - 1) * 100
let high_pct = (highest / settled - 1) * 100
echo "live_ua = $&live_ua"
echo "low_pct = $&low_pct"
echo "high_pct = $&high_pct"
.endc
.end
