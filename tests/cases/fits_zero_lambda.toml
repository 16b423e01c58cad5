# Fits case: one device at tt, written for the reader tests

[run]
command = "python -m bondpitch.sizing.fit"
commit = "0000000"
utc = "2026-01-01 00:00 UTC"

[[fit]]
device = "hv_nmos_l0.45"
model = "sg13_hv_nmos"
polarity = "n"
corner = "tt"
temp_c = 25.0
supply_v = 3.3
width_m = 5e-06
length_m = 4.5e-07
kp_a_per_v2 = 8.3e-05
vt_v = 0.55
lambda_per_v = 0.0
n = 1.4
i0_a = 1.2e-07
cg_f_per_m = 1.2e-09
rms = 0.2
