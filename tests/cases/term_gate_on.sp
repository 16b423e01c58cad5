bp_term transmission gate alone, on, at vcm
xgate side_p side_n en_h pgate iovss bp_term_gate
vioss iovss 0 0
venh en_h 0 {vddio}
vpgate pgate 0 0

* Sides driven symmetrically around vcm
vcm cm 0 {vcm}
vdiff diff 0 0.1
edrivep drivep cm diff 0 0.5
edriven driven cm diff 0 -0.5
vmeterp drivep side_p 0
vmetern driven side_n 0

.control
op
let v_step = v(side_p) - v(side_n)
let i_step = i(vmeterp)
set v_plus = $&v_step
set i_plus = $&i_step
alter vdiff dc = -0.1
op
let v_step = v(side_p) - v(side_n)
let i_step = i(vmeterp)
let r = ($v_plus - v_step) / ($i_plus - i_step)
echo "ron_ohm = $&r"
.endc
.end
