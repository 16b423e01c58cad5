* HBT model file without pnpMPA for the V_BG hand figure tests
.subckt npn13G2 c b e bn
.param Nx=1 El=0.9 we=0.07 mm_ok=1
.ends npn13G2
