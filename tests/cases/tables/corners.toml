# Corner entries in the form of the limits file, with one spec entry to skip
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rfactor = 1.0, cfactor = 1.0, cwire = 0.15e-15, vtsigma = 0.015}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 105   # hot end
params = {rfactor = 1.2, cfactor = 1.2, cwire = 0.15e-15, vtsigma = 0.015}

[[spec]]
name = "range_low"
figure = "ring.fmin_ghz"
max = 4.0
stretch = false
at = {temp = [0, 105]}
corners = ["tt", "ss"]
