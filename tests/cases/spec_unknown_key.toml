# a specification with a key the reader does not know (r_x_ohm)
limits = "signoff/rxtile.limits.toml"
r_o_ohm = 180.0
r_f_ohm = 1500.0
c_f_f = 8e-12
g_u_s = 0.2e-3
vdd_v = 1.2
r_x_ohm = 5.0
[two_tone]
f1_hz = 1.95e6
f2_hz = 2.10e6
amp_v = 0.4
