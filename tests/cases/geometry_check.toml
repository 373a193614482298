# edits of a freshly built cell and a phrase that the geometry check must print for it
# drop deletes the PCell instance of a row at an end (left or right) or one inside, counted from the left

[[case]]
name = "pair_left_dummy"
cell = "pair_n_w2_l1_f4_abba"
edit = "drop"
at = "left"
says = "the gap is at the left end, where a dummy is missing"

[[case]]
name = "pair_right_dummy"
cell = "pair_n_w1_l2_f4_abbaabba"
edit = "drop"
at = "right"
says = "the gap is at the right end, where a dummy is missing"

[[case]]
name = "pair_one_of_two_dummies"
cell = "pair_p_w2_l1_f4_abba"
edit = "drop"
at = "right"
says = "pmos row 1 holds 7 of 8 segments with 2 dummies at each end"

[[case]]
name = "pair_inner_segment"
cell = "pair_n_w2_l1_f4_abba"
edit = "drop"
at = 2
says = "the gap is inside the row"

[[case]]
name = "mirror_row_one_right_dummy"
cell = "mirror_n_r4"
edit = "drop"
at = 6
says = "nmos row 1 holds 6 of 7 segments with 1 dummy at each end; the gap is at the right end"

[[case]]
name = "mirror_row_two_left_dummy"
cell = "mirror_p_r2_r2"
edit = "drop"
at = 7
says = "pmos row 2 holds 6 of 7 segments with 1 dummy at each end; the gap is at the left end"

[[case]]
name = "resistor_left_dummy"
cell = "res_w1_l10p1_s3"
edit = "drop"
at = "left"
says = "rppd row 1 holds 4 of 5 segments with 1 dummy at each end; the gap is at the left end"

[[case]]
name = "resistor_right_dummy"
cell = "res_w1_l28p9_s20"
edit = "drop"
at = "right"
says = "rppd row 1 holds 21 of 22 segments with 1 dummy at each end; the gap is at the right end"

[[case]]
name = "capacitor_corner_dummy"
cell = "cap_u12p9_ab_ba"
edit = "drop"
at = "left"
says = "holds 3 of 4 segments"

[[case]]
name = "pair_ring"
cell = "pair_n_w2_l1_f4_abba"
edit = "ring"
says = "nmos devices lie in no closed p+ ring"

[[case]]
name = "pmos_pair_ring"
cell = "pair_p_w2_l1_f4_abba"
edit = "ring"
says = "pmos devices lie in no closed n+ ring"

[[case]]
name = "substrate_inner_ring"
cell = "guard_sub_10x6"
edit = "ring"
tap = "p"
says = "lie in no closed p+ ring"

[[case]]
name = "substrate_outer_ring"
cell = "guard_sub_20x12"
edit = "ring"
tap = "n"
says = "lie in no closed n+ ring"

[[case]]
name = "switch_well_ring"
cell = "tgate_n4_p8"
edit = "ring"
tap = "n"
says = "pmos devices lie in no closed n+ ring"

[[case]]
name = "resistor_ring"
cell = "res_w1_l9p5_s2"
edit = "ring"
says = "rppd devices lie in no closed p+ ring"

[[case]]
name = "ring_cut_open"
cell = "mirror_n_r4"
edit = "cut"
says = "nmos devices lie in no closed p+ ring"

[[case]]
name = "ring_without_contacts"
cell = "guard_nmos_10x6"
edit = "uncontacted"
says = "nmos devices lie in no closed p+ ring"
