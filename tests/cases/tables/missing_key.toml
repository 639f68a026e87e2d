[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rfactor = 1.0, cfactor = 1.0, vtsigma = 0.015}
