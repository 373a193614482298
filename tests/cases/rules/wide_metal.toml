# each case is one layout of boxes (layer, left, bottom, right, top in um) and the verdict of one rule
# a wide line and a narrow neighbour run side by side unless the case says otherwise

[[case]]
name = "m1e_width_at_limit"
rule = "M1.e"
passes = true
boxes = [["Metal1", 0, 0, 0.3, 2], ["Metal1", 0.515, 0, 0.675, 2]]

[[case]]
name = "m1e_width_past_limit"
rule = "M1.e"
passes = false
margin = -0.005
boxes = [["Metal1", 0, 0, 0.305, 2], ["Metal1", 0.52, 0, 0.68, 2]]

[[case]]
name = "m1e_run_at_limit"
rule = "M1.e"
passes = true
boxes = [["Metal1", 0, 0, 0.5, 3], ["Metal1", 0.715, 1, 0.875, 2]]

[[case]]
name = "m1e_run_past_limit"
rule = "M1.e"
passes = false
margin = -0.005
boxes = [["Metal1", 0, 0, 0.5, 3], ["Metal1", 0.715, 1, 0.875, 2.005]]

[[case]]
name = "m1e_space_at_limit"
rule = "M1.e"
passes = true
margin = 0.0
boxes = [["Metal1", 0, 0, 0.5, 2], ["Metal1", 0.72, 0, 0.88, 2]]

[[case]]
name = "m1e_space_past_limit"
rule = "M1.e"
passes = false
margin = -0.005
boxes = [["Metal1", 0, 0, 0.5, 2], ["Metal1", 0.715, 0, 0.875, 2]]

[[case]]
name = "m1e_least_of_two_near_first"
rule = "M1.e"
passes = true
margin = 0.03
boxes = [["Metal1", 0, 0, 0.5, 2], ["Metal1", 0.75, 0, 0.91, 2], ["Metal1", -0.46, 0, -0.3, 2]]

[[case]]
name = "m1e_least_of_two_near_second"
rule = "M1.e"
passes = true
margin = 0.03
boxes = [["Metal1", 0, 0, 0.5, 2], ["Metal1", -0.41, 0, -0.25, 2], ["Metal1", 0.8, 0, 0.96, 2]]

[[case]]
name = "m1f_width_at_limit"
rule = "M1.f"
passes = true
boxes = [["Metal1", 0, 0, 10, 20], ["Metal1", 10.595, 0, 11, 20]]

[[case]]
name = "m1f_width_past_limit"
rule = "M1.f"
passes = false
margin = -0.005
boxes = [["Metal1", 0, 0, 10.005, 20], ["Metal1", 10.6, 0, 11, 20]]

[[case]]
name = "m1f_run_at_limit"
rule = "M1.f"
passes = true
boxes = [["Metal1", 0, 0, 12, 30], ["Metal1", 12.595, 5, 13, 15]]

[[case]]
name = "m1f_run_past_limit"
rule = "M1.f"
passes = false
margin = -0.005
boxes = [["Metal1", 0, 0, 12, 30], ["Metal1", 12.595, 5, 13, 15.005]]

[[case]]
name = "m1f_space_at_limit"
rule = "M1.f"
passes = true
margin = 0.0
boxes = [["Metal1", 0, 0, 12, 20], ["Metal1", 12.6, 0, 13, 20]]

[[case]]
name = "m1f_space_past_limit"
rule = "M1.f"
passes = false
margin = -0.005
boxes = [["Metal1", 0, 0, 12, 20], ["Metal1", 12.595, 0, 13, 20]]

[[case]]
name = "m2e_width_at_limit"
rule = "M2.e"
passes = true
boxes = [["Metal2", 0, 0, 0.39, 2], ["Metal2", 0.625, 0, 0.825, 2]]

[[case]]
name = "m2e_width_past_limit"
rule = "M2.e"
passes = false
margin = -0.005
boxes = [["Metal2", 0, 0, 0.395, 2], ["Metal2", 0.63, 0, 0.83, 2]]

[[case]]
name = "m3e_run_at_limit"
rule = "M3.e"
passes = true
boxes = [["Metal3", 0, 0, 0.5, 3], ["Metal3", 0.735, 1, 0.935, 2]]

[[case]]
name = "m3e_run_past_limit"
rule = "M3.e"
passes = false
margin = -0.005
boxes = [["Metal3", 0, 0, 0.5, 3], ["Metal3", 0.735, 1, 0.935, 2.005]]

[[case]]
name = "m4e_space_at_limit"
rule = "M4.e"
passes = true
margin = 0.0
boxes = [["Metal4", 0, 0, 0.5, 2], ["Metal4", 0.74, 0, 0.94, 2]]

[[case]]
name = "m5e_space_past_limit"
rule = "M5.e"
passes = false
margin = -0.005
boxes = [["Metal5", 0, 0, 0.5, 2], ["Metal5", 0.735, 0, 0.935, 2]]

[[case]]
name = "m5e_other_metal_is_no_neighbour"
rule = "M5.e"
passes = true
boxes = [["Metal5", 0, 0, 0.5, 2], ["Metal4", 0.6, 0, 0.8, 2]]

[[case]]
name = "m2f_width_at_limit"
rule = "M2.f"
passes = true
boxes = [["Metal2", 0, 0, 10, 20], ["Metal2", 10.595, 0, 11, 20]]

[[case]]
name = "m2f_width_past_limit"
rule = "M2.f"
passes = false
margin = -0.005
boxes = [["Metal2", 0, 0, 10.005, 20], ["Metal2", 10.6, 0, 11, 20]]

[[case]]
name = "m3f_run_at_limit"
rule = "M3.f"
passes = true
boxes = [["Metal3", 0, 0, 12, 30], ["Metal3", 12.595, 5, 13, 15]]

[[case]]
name = "m3f_run_past_limit"
rule = "M3.f"
passes = false
margin = -0.005
boxes = [["Metal3", 0, 0, 12, 30], ["Metal3", 12.595, 5, 13, 15.005]]

[[case]]
name = "m4f_space_at_limit"
rule = "M4.f"
passes = true
margin = 0.0
boxes = [["Metal4", 0, 0, 12, 20], ["Metal4", 12.6, 0, 13, 20]]

[[case]]
name = "m5f_space_past_limit"
rule = "M5.f"
passes = false
margin = -0.005
boxes = [["Metal5", 0, 0, 12, 20], ["Metal5", 12.595, 0, 13, 20]]

[[case]]
name = "tm2_width_at_limit"
rule = "TM2.bR"
passes = true
boxes = [["TopMetal2", 0, 0, 5, 60], ["TopMetal2", 9.995, 0, 12, 60]]

[[case]]
name = "tm2_width_past_limit"
rule = "TM2.bR"
passes = false
margin = -0.005
boxes = [["TopMetal2", 0, 0, 5.005, 60], ["TopMetal2", 10, 0, 12, 60]]

[[case]]
name = "tm2_run_at_limit"
rule = "TM2.bR"
passes = true
boxes = [["TopMetal2", 0, 0, 8, 70], ["TopMetal2", 12.995, 10, 15, 60]]

[[case]]
name = "tm2_run_past_limit"
rule = "TM2.bR"
passes = false
margin = -0.005
boxes = [["TopMetal2", 0, 0, 8, 70], ["TopMetal2", 12.995, 10, 15, 60.005]]

[[case]]
name = "tm2_space_at_limit"
rule = "TM2.bR"
passes = true
margin = 0.0
boxes = [["TopMetal2", 0, 0, 8, 60], ["TopMetal2", 13, 0, 15, 60]]

[[case]]
name = "tm2_space_past_limit"
rule = "TM2.bR"
passes = false
margin = -0.005
boxes = [["TopMetal2", 0, 0, 8, 60], ["TopMetal2", 12.995, 0, 15, 60]]

[[case]]
name = "tm2_least_of_two_near_first"
rule = "TM2.bR"
passes = true
margin = 0.5
boxes = [["TopMetal2", 0, 0, 8, 60], ["TopMetal2", 13.5, 0, 15.5, 60], ["TopMetal2", -8, 0, -6, 60]]

[[case]]
name = "tm2_least_of_two_near_second"
rule = "TM2.bR"
passes = true
margin = 0.5
boxes = [["TopMetal2", 0, 0, 8, 60], ["TopMetal2", -7.5, 0, -5.5, 60], ["TopMetal2", 14, 0, 16, 60]]

# two wide neighbours
[[case]]
name = "m1e_two_wide_space_past_limit"
rule = "M1.e"
passes = false
margin = -0.005
boxes = [["Metal1", 0, 0, 0.5, 2], ["Metal1", 0.715, 0, 1.215, 2]]

[[case]]
name = "m1e_two_wide_space_at_limit"
rule = "M1.e"
passes = true
margin = 0.0
boxes = [["Metal1", 0, 0, 0.5, 2], ["Metal1", 0.72, 0, 1.22, 2]]

[[case]]
name = "m2f_two_wide_space_past_limit"
rule = "M2.f"
passes = false
margin = -0.005
boxes = [["Metal2", 0, 0, 12, 20], ["Metal2", 12.595, 0, 24.595, 20]]

[[case]]
name = "tm2_two_wide_space_past_limit"
rule = "TM2.bR"
passes = false
margin = -0.005
boxes = [["TopMetal2", 0, 0, 8, 60], ["TopMetal2", 12.995, 0, 20.995, 60]]

# a notch of one wide shape counts as a space
[[case]]
name = "m3e_notch_past_limit"
rule = "M3.e"
passes = false
margin = -0.005
boxes = [["Metal3", 0, 0, 0.5, 2], ["Metal3", 0.735, 0, 1.235, 2], ["Metal3", 0, 2, 1.235, 2.5]]
