[[cell]]
name = "res_a"
primitive = "segmented_resistor"

[[cell]]
name = "cap_a"
primitive = "capacitor_array"

[[cell]]
name = "tgate_unused"
primitive = "transmission_gate"
