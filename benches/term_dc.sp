bp_term differential resistance with en high
xdut iovdd iovss vdd vss padp padn en bias bp_term

* Supplies and enable
vio iovdd 0 {vddio}
vcore vdd 0 {vdd}
vioss iovss 0 0
vcoress vss 0 0
ven en 0 {vdd}
vbias bias 0 0.9

* Pads driven symmetrically around vcm
vcm cm 0 {vcm}
vdiff diff 0 0.1
edrivep drivep cm diff 0 0.5
edriven driven cm diff 0 -0.5
vmeterp drivep padp 0
vmetern driven padn 0

* Keep the default solver. Magic numbers the resistive netlist's nodes afresh on every extraction. On
* one of two extractions of the same layout, KLU's operating point fell back to a transient at vcm 1.8
* and 2.35 V, tt and ss, after gmin and source stepping failed, read 97.224 against 97.8108 ohm at tt
* vcm 1.8 V, and took 62 to 114 s a point against 3.5 to 10.6 s. On the other both solvers agreed to six digits.
.option sparse
* Allow more Newton steps for the operating point, as in term_standby
.option itl1=1000
* Go straight to gmin stepping, because the plain Newton attempt fails on this netlist and spends all 1000
* iterations first. The figures of every term deck at tt and ss agreed within 1e-6 uA and to six digits of
* r_ohm, and the decks ran about three times faster (doc/solver.md).
.option noopiter

.control
op
let v_step = v(padp) - v(padn)
let i_step = i(vmeterp)
set v_plus = $&v_step
set i_plus = $&i_step
alter vdiff dc = -0.1
op
let v_step = v(padp) - v(padn)
let i_step = i(vmeterp)

* Take the slope between the two polarities
let r = ($v_plus - v_step) / ($i_plus - i_step)
echo "r_ohm = $&r"
.endc
.end
