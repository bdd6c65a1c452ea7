# a specification that is not TOML: the table header is never closed
limits = "signoff/rxtile.limits.toml"
r_o_ohm = 180.0
[two_tone
f1_hz = 1.95e6
