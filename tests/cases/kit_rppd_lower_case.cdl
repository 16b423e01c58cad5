* rppd resistor written in lower case

.subckt clamp_resistor pin1 pin2
rr1 pin1 pin2 5.239k $sub=sub! $[res_rppd] m=1 l=20u w=1u
.ends
