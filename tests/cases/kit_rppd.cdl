* rppd clamp resistor, kit CDL style

.SUBCKT clamp_resistor pin1 pin2 sub
RR1 pin1 mid 5.239K $SUB=sub! $[res_rppd] m=1 l=20u w=1u ps=180n trise=0.0
RR2 mid pin2 2.6K $SUB=sub $[res_rhigh] l=4u w=1u b=2
MN1 mid pin1 sub sub sg13_hv_nmos m=1 w=1u l=0.45u
.ENDS
