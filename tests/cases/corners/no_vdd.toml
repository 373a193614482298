[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {ibias = 10e-6}

[[corner]]
name = "slow"
process = "ss"

temp = 125
res = "wcs"
cap = "bcs"
params = {ibias = 9e-6}
