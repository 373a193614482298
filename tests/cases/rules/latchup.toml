# N+ areas (Activ), substrate ties (Activ under pSD) and wells; figure is the largest N+ to tie distance in um

[[case]]
name = "tie_inside"
passes = true
figure = 19.995
boxes = [["Activ", -2, 0, -1, 1], ["pSD", -2.5, -0.5, -0.5, 1.5], ["Activ", 0, 0, 18.995, 1]]

[[case]]
name = "tie_outside"
passes = false
figure = 20.005
boxes = [["Activ", -2, 0, -1, 1], ["pSD", -2.5, -0.5, -0.5, 1.5], ["Activ", 0, 0, 19.005, 1]]

# the far corner lies 14.135 * sqrt(2) = 19.990 um and 14.15 * sqrt(2) = 20.011 um from the tie's corner
[[case]]
name = "diagonal_inside"
passes = true
figure = 19.990
boxes = [["Activ", 0, 0, 1, 1], ["pSD", -0.5, -0.5, 1.5, 1.5], ["Activ", 14.135, 14.135, 15.135, 15.135]]

[[case]]
name = "diagonal_outside"
passes = false
figure = 20.011
boxes = [["Activ", 0, 0, 1, 1], ["pSD", -0.5, -0.5, 1.5, 1.5], ["Activ", 14.15, 14.15, 15.15, 15.15]]

[[case]]
name = "largest_of_two_far_first"
passes = true
figure = 16.0
boxes = [["Activ", 14, 0, 15, 1], ["Activ", -2, 0, -1, 1], ["pSD", -2.5, -0.5, -0.5, 1.5], ["Activ", 0, 0, 5, 1]]

[[case]]
name = "largest_of_two_far_second"
passes = true
figure = 16.0
boxes = [["Activ", 0, 0, 5, 1], ["Activ", -2, 0, -1, 1], ["pSD", -2.5, -0.5, -0.5, 1.5], ["Activ", 14, 0, 15, 1]]

[[case]]
name = "n_plus_in_a_well_is_not_counted"
passes = true
figure = 6.0
boxes = [["Activ", -2, 0, -1, 1], ["pSD", -2.5, -0.5, -0.5, 1.5], ["Activ", 0, 0, 5, 1],
         ["Activ", 40, 0, 41, 1], ["NWell", 39, -1, 42, 2]]

[[case]]
name = "p_plus_in_a_well_is_no_tie"
passes = false
boxes = [["Activ", -2, 0, -1, 1], ["pSD", -2.5, -0.5, -0.5, 1.5], ["NWell", -3, -1, -0.3, 2], ["Activ", 0, 0, 5, 1]]

[[case]]
name = "no_tie_layer"
passes = false
boxes = [["Activ", -2, 0, -1, 1], ["Activ", 0, 0, 5, 1]]

[[case]]
name = "no_n_plus"
passes = true
boxes = [["Activ", -2, 0, -1, 1], ["pSD", -2.5, -0.5, -0.5, 1.5]]
