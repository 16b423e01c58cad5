small bench for the mismatch budget tests
xdut iovdd iovss vdd vss en bias bp_bias
xunit drain bias iovss iovss sg13_hv_nmos w=10u l=2u ng=2 m=1
vdrain drain 0 1.2
.control
op
.endc
.end
