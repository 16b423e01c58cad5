* two rppd heads joined to metal
.subckt part a b sub
X1 a__t0 b__t1 sub rppd l=3.3u w=5u
Rw0 a a__t0 7.5
Rw1 b__t1 b 12.0
Rw2 a b 1000
.ends
