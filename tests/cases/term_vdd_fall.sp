bp_term gate state 1 us after vdd falls with en following it, in the time fall, pads about cm
xdut iovdd iovss vdd vss padp padn vdd bias bp_term

* iovdd settled, vdd and en fall together from 10 us, in the time fall that the test sets
vio iovdd 0 {vddio}
vcore vdd 0 pwl(0 {vdd} 10u {vdd} {10u + fall} 0)
vioss iovss 0 0
vcoress vss 0 0
vbias bias 0 0.9
ehalf half 0 iovdd 0 0.5

* Pads 100 mV apart about the common mode cm that the test sets, so that pad current shows the gate state
vp padp 0 {cm + 0.05}
vn padn 0 {cm - 0.05}

* The reading is the mean over the 50 ns before 1 us after vdd reaches 0 V, as in the benches, because the
* transient current carries step noise. The run ends 10 ns later.
.csparam mean_from = {10.95u + fall}
.csparam mean_to = {11u + fall}
.csparam run_to = {11.01u + fall}

* Marker whose corners are breakpoints every 10 ns through the window of the reading
vmark mark 0 pwl(0 0 {10.95u + fall} 0 {10.96u + fall} 0 {10.97u + fall} 0 {10.98u + fall} 0 {10.99u + fall} 0
+ {11u + fall} 0)
rmark mark 0 1meg

* The options of the term decks in benches/, and the 20 ns step limit of term_pwrseq's slow fall
.option itl1=1000
.option noopiter

.control
tran 20n $&run_to 0 20n
meas tran on_a find i(vp) at=9u
meas tran pad_a avg i(vp) from=$&mean_from to=$&mean_to
let on_ma = abs(on_a) * 1e3
let pad_ma = abs(pad_a) * 1e3
echo "on_ma = $&on_ma"
echo "pad_ma = $&pad_ma"

* Count the crossings of en_h through half of iovdd, one when the gate drive switches once
let above = v(xdut.en_h) gt v(half)
let points = length(above)
let changes = abs(above[1,points - 1] - above[0,points - 2])
let crossings = mean(changes) * (points - 1)
echo "crossings = $&crossings"
.endc
.end
