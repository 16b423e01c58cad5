* rppd resistor without a value

.SUBCKT clamp_resistor pin1 pin2
RR1 pin1 pin2 $SUB=sub! $[res_rppd] m=1 l=20u w=1u
.ENDS
