bp_term iovdd current after fast and slow vdd loss and iovdd ramps
xdut iovdd iovss vdd vss padp padn en bias bp_term

* Shared grounds and bias
vioss iovss 0 0
vcoress vss 0 0
vbias bias 0 0.9

* First case: enabled at 1 us, then vdd and en fall together at 3 us
vio iovdd 0 pwl(0 {vddio} 1 {vddio})
vcore vdd 0 pwl(0 {vdd} 3u {vdd} 3.01u 0)
ven en 0 pwl(0 0 1u 0 1.01u {vdd} 3u {vdd} 3.01u 0)

* Pads 100 mV apart, so that pad current shows the gate state
vpadp padp 0 1.25
vpadn padn 0 1.15

* Marker whose corners are breakpoints, to shorten the steps where a figure is read
vmark mark 0 pwl(0 0 1 0)
rmark mark 0 1meg

* Allow more Newton steps for the operating point
* At -40 C the floating gate well defeats the default limit, and the transient fallback can leave currents unsettled at the microampere level.
.option itl1=1000
* Go straight to gmin stepping, because the plain Newton attempt fails on this netlist and spends all 1000
* iterations first. The figures of every term deck at tt and ss agreed within 1e-6 uA and to six digits of
* r_ohm, and the decks ran about three times faster (doc/solver.md).
.option noopiter
* Keep the default solver on the resistive netlist of bp_term. Magic orders its nodes afresh on every
* extraction, and on some orders KLU's operating point fails gmin and source stepping and falls back to a
* transient (term_dc on one of two extractions, pin_cap_bp_term on one of three), which signoff runs without
* a note. The solver report in doc/solver.md gives the comparison.
.option sparse

.control
* Take the supply levels from the operating point, for the later cases' sources
op
let rail = v(iovdd)
set rail_v = $&rail
let core = v(vdd)
set core_v = $&core

* Lose vdd while enabled, with marker corners every 20 ns from the fall to the last reading
* The corners hold the steps at 2 to 8 ns where iovdd is read, and 20 ns steps serve the rest. With 20 ns
* steps throughout, step noise raised the tt reading from 5 pA to 2.4 nA.
set marks = ( 0 0 )
let mark = 2.99u
while mark < 4.02u
  set marks = ( $marks $&mark 0 )
  let mark = mark + 20n
end
alter @vmark[pwl] = [ $marks ]
tran 1n 4.02u 0 20n

* Average iovdd over the last 50 ns before each reading, because the transient current carries step noise
meas tran loss_avg avg i(vio) from=3.96u to=4.01u > meas.log
meas tran on_pad find i(vpadp) at=2.9u > meas.log
meas tran loss_pad find i(vpadp) at=4.01u > meas.log
let loss_ua = abs(loss_avg) * 1e6
echo "iovdd_ua = $&loss_ua"
if abs(on_pad) < 1e-4
  echo "Error: the gate was not enabled before vdd fell"
end
if abs(loss_pad) > 1e-6
  echo "Error: the gate stayed on after vdd fell"
end

* Lose vdd slowly while enabled: vdd falls from 3 us to 103 us with en following it, read 1 us later
* The run ends 10 ns past the read window, as in bias_pwrseq.sp. A gate left on after the fall shows in the
* iovdd reading, so that the row reads the figure instead of a void run.
* Keep the 20 ns step limit. With 200 ns steps on the resistive netlist, the step that took the detector through
* its trip stopped on a time step too small in some falls of 1 us to 1 ms (tests/cases/term_vdd_fall.sp).
alter @vmark[pwl] = [ 0 0 103.95u 0 104u 0 104.01u 0 1 0 ]
alter @vcore[pwl] = [ 0 $core_v 3u $core_v 103u 0 ]
alter @ven[pwl] = [ 0 0 1u 0 1.01u $core_v 3u $core_v 103u 0 ]
tran 1n 104.02u 0 20n
meas tran slow_loss_avg avg i(vio) from=103.96u to=104.01u > meas.log
meas tran slow_on_pad find i(vpadp) at=2.9u > meas.log
let slow_loss_ua = abs(slow_loss_avg) * 1e6
echo "iovdd_ua = $&slow_loss_ua"
if abs(slow_on_pad) < 1e-4
  echo "Error: the gate was not enabled before vdd fell slowly"
end

* Ramp iovdd in 10 ns with vdd and en at 0
* Keep the 2 ns step limit here. A 10 ns limit, with the run ended at 1.11 us, let the gate come up on after the ramp at tt.
alter @vmark[pwl] = [ 0 0 1 0 ]
alter @vcore[pwl] = [ 0 0 1 0 ]
alter @ven[pwl] = [ 0 0 1 0 ]
alter @vio[pwl] = [ 0 0 100n 0 110n $rail_v ]
tran 1n 1.2u 0 2n
meas tran ramp_avg avg i(vio) from=1.06u to=1.11u > meas.log
meas tran ramp_pad find i(vpadp) at=1.11u > meas.log
let ramp_ua = abs(ramp_avg) * 1e6
echo "iovdd_ua = $&ramp_ua"
if abs(ramp_pad) > 1e-6
  echo "Error: the gate came up on after the fast ramp"
end

* Ramp iovdd in 1 ms with a step limit of 1 us, integrated by Gear's method
* The ramp stops on a time step too small near iovdd 0.7 V, at the floating well of the PMOS pair, which the
* gate drive pgate follows through pgate_track: with 5 us steps at tt on two extractions of the resistive
* netlist, and with 1 us steps at tt and at ff -40 C on a third. Gear's method with 1 us steps ran it on the
* third extraction at every corner of make corners, and stopped at ff -40 C on a fourth, so make corners leaves
* this deck out (Makefile).
option method=gear
alter @vio[pwl] = [ 0 0 1u 0 1.001m $rail_v ]
tran 1u 1.002m 0 1u
meas tran slow_avg avg i(vio) from=1.0015m to=1.002m > meas.log
meas tran slow_pad find i(vpadp) at=1.0019m > meas.log
let slow_ua = abs(slow_avg) * 1e6
echo "iovdd_ua = $&slow_ua"
if abs(slow_pad) > 1e-6
  echo "Error: the gate came up on after the slow ramp"
end
.endc
.end
