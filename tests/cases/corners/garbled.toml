[[corner]]
name = "tt"
process = "tt"
vdd = 3.3 3.6
temp = 27
params = {ibias = 10e-6}
