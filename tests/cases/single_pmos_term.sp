single PMOS termination, pads at opposite rails with en low
xdut padp padn iovdd 0 single_term
vio iovdd 0 {vddio}
vp padp 0 {vddio}
vn padn 0 0
.control
op
let ip = abs(i(vp)) * 1e3
echo "padp_ma = $&ip"
alter vp dc = 0
alter vn dc = 3.3
op
let in = abs(i(vn)) * 1e3
echo "padn_ma = $&in"
.endc
.end
