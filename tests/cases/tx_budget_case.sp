small fixture for the common-mode budget tests
xbias iovdd iovss bias fixture
xdut iovdd iovss padp padn bias bp_lvds_tx
vio iovdd 0 3.3
rload padp padn 100
.control
optran 0 0 0 2n 10u 2u
op
print all > nodes.txt
.endc
.end
