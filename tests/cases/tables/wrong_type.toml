# vdd quoted, so TOML reads a string where the corner needs a number
[[corner]]
name = "tt"
process = "tt"
vdd = "0.70"
temp = 25
params = {rfactor = 1.0, cfactor = 1.0, cwire = 0.15e-15, vtsigma = 0.015}
