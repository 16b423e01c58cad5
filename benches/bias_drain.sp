bp_bias unit mirror current against its drain voltage
xdut iovdd iovss vdd vss en bias bp_bias

* Supplies and enable
vio iovdd 0 {vddio}
vcore vdd 0 {vdd}
vioss iovss 0 0
vcoress vss 0 0
ven en 0 {vdd}

* One consumer's unit gate
xunit drain bias iovss iovss sg13_hv_nmos w=10u l=2u ng=2 m=1
vdrain drain 0 1.2

.option sparse

.control
* Drain at the cascode's 1.2 V, then where an uncascoded unit sits below a local PMOS diode at iovdd 3.0 and 3.6 V
foreach level 1.2 1.6 2.6
  alter vdrain dc = $level
  op
  let iref_ua = -i(vdrain) * 1e6
  echo "drain_v = $level"
  echo "iref_ua = $&iref_ua"
end
.endc
.end
