* tiny cell for the bench runner tests
.subckt tiny_load a b
rload a b 1k
.ends
