# ---------------------------------------------------------------------------
# layout_rules.toml - small layouts with known rule counts
# ---------------------------------------------------------------------------
# A shape is [layer, left, bottom, right, top] in um, in the top cell buffer.
# Counts left out of expect are zero; at is the place of the only violation.

# ---------------------------------------------------------------------------
# Metal1, 0.22 um beside a line wider than 0.3 um
# ---------------------------------------------------------------------------
[[case]]
name   = "metal1_space_under"
shapes = [["Metal1", 0.0,   0.0, 0.5,   20.0],
          ["Metal1", 0.715, 0.0, 0.875, 20.0]]
expect = {metal1_wide_space = 1}
at     = [0.6075, 10.0]

[[case]]
name   = "metal1_space_over"
shapes = [["Metal1", 0.0,   0.0, 0.5,   20.0],
          ["Metal1", 0.725, 0.0, 0.885, 20.0]]

[[case]]
name   = "metal1_wide_right"
shapes = [["Metal1", 0.0,   0.0, 0.16,  20.0],
          ["Metal1", 0.375, 0.0, 0.875, 20.0]]
expect = {metal1_wide_space = 1}
at     = [0.2675, 10.0]

[[case]]
name   = "metal1_wide_right_over"
shapes = [["Metal1", 0.0,   0.0, 0.16,  20.0],
          ["Metal1", 0.385, 0.0, 0.885, 20.0]]

[[case]]
name   = "metal1_wide_below"
shapes = [["Metal1", 0.0, 0.0,   20.0, 0.5],
          ["Metal1", 0.0, 0.715, 20.0, 0.875]]
expect = {metal1_wide_space = 1}
at     = [10.0, 0.6075]

[[case]]
name   = "metal1_wide_above"
shapes = [["Metal1", 0.0, 0.375, 20.0, 0.875],
          ["Metal1", 0.0, 0.0,   20.0, 0.16]]
expect = {metal1_wide_space = 1}
at     = [10.0, 0.2675]

[[case]]
name   = "metal1_width_under"
shapes = [["Metal1", 0.0,  0.0, 0.29, 20.0],
          ["Metal1", 0.49, 0.0, 0.65, 20.0]]

[[case]]
name   = "metal1_width_over"
shapes = [["Metal1", 0.0,  0.0, 0.31, 20.0],
          ["Metal1", 0.51, 0.0, 0.67, 20.0]]
expect = {metal1_wide_space = 1}
at     = [0.41, 10.0]

[[case]]
name   = "metal1_narrow_pair"
shapes = [["Metal1", 0.0,  0.0, 0.2,  20.0],
          ["Metal1", 0.39, 0.0, 0.59, 20.0]]

[[case]]
name   = "metal1_run_under"
shapes = [["Metal1", 0.0, 0.0, 0.5,  20.0],
          ["Metal1", 0.7, 5.0, 0.86, 5.95]]

[[case]]
name   = "metal1_run_over"
shapes = [["Metal1", 0.0, 0.0, 0.5,  20.0],
          ["Metal1", 0.7, 5.0, 0.86, 6.05]]
expect = {metal1_wide_space = 1}
at     = [0.6, 5.525]

[[case]]
name   = "metal1_offset_run_under"
shapes = [["Metal1", 0.0, 0.0,  0.5,  5.0],
          ["Metal1", 0.7, 4.05, 0.86, 9.05]]

[[case]]
name   = "metal1_offset_run_over"
shapes = [["Metal1", 0.0, 0.0,  0.5,  5.0],
          ["Metal1", 0.7, 3.95, 0.86, 8.95]]
expect = {metal1_wide_space = 1}
at     = [0.6, 4.475]

[[case]]
name   = "metal1_wide_both_sides"
shapes = [["Metal1", 0.0,   0.0, 0.5,   20.0],
          ["Metal1", 0.7,   0.0, 0.86,  20.0],
          ["Metal1", 1.06,  0.0, 1.56,  20.0]]
expect = {metal1_wide_space = 2}

# ---------------------------------------------------------------------------
# Metal2 to Metal5, 0.24 um beside a line wider than 0.39 um
# ---------------------------------------------------------------------------
[[case]]
name   = "metal2_space_under"
shapes = [["Metal2", 0.0,   0.0, 0.6,   20.0],
          ["Metal2", 0.835, 0.0, 1.035, 20.0]]
expect = {metal2_5_wide_space = 1}
at     = [0.7175, 10.0]

[[case]]
name   = "metal2_space_over"
shapes = [["Metal2", 0.0,   0.0, 0.6,   20.0],
          ["Metal2", 0.845, 0.0, 1.045, 20.0]]

[[case]]
name   = "metal2_wide_above"
shapes = [["Metal2", 0.0, 0.435, 20.0, 1.035],
          ["Metal2", 0.0, 0.0,   20.0, 0.2]]
expect = {metal2_5_wide_space = 1}
at     = [10.0, 0.3175]

[[case]]
name   = "metal2_width_under"
shapes = [["Metal2", 0.0,  0.0, 0.38, 20.0],
          ["Metal2", 0.6,  0.0, 0.8,  20.0]]

[[case]]
name   = "metal2_width_over"
shapes = [["Metal2", 0.0,  0.0, 0.40, 20.0],
          ["Metal2", 0.62, 0.0, 0.82, 20.0]]
expect = {metal2_5_wide_space = 1}
at     = [0.51, 10.0]

[[case]]
name   = "metal2_narrow_pair"
shapes = [["Metal2", 0.0,  0.0, 0.2,  20.0],
          ["Metal2", 0.42, 0.0, 0.62, 20.0]]

[[case]]
name   = "metal2_run_under"
shapes = [["Metal2", 0.0,  0.0, 0.6,  20.0],
          ["Metal2", 0.82, 5.0, 1.02, 5.95]]

[[case]]
name   = "metal2_run_over"
shapes = [["Metal2", 0.0,  0.0, 0.6,  20.0],
          ["Metal2", 0.82, 5.0, 1.02, 6.05]]
expect = {metal2_5_wide_space = 1}
at     = [0.71, 5.525]

[[case]]
name   = "metal3_space_under"
shapes = [["Metal3", 0.0,   0.0, 0.6,   20.0],
          ["Metal3", 0.835, 0.0, 1.035, 20.0]]
expect = {metal2_5_wide_space = 1}
at     = [0.7175, 10.0]

[[case]]
name   = "metal3_space_over"
shapes = [["Metal3", 0.0,   0.0, 0.6,   20.0],
          ["Metal3", 0.845, 0.0, 1.045, 20.0]]

[[case]]
name   = "metal4_wide_right"
shapes = [["Metal4", 0.0,   0.0, 0.2,   20.0],
          ["Metal4", 0.435, 0.0, 1.035, 20.0]]
expect = {metal2_5_wide_space = 1}
at     = [0.3175, 10.0]

[[case]]
name   = "metal5_space_under"
shapes = [["Metal5", 0.0,   0.0, 0.6,   20.0],
          ["Metal5", 0.835, 0.0, 1.035, 20.0]]
expect = {metal2_5_wide_space = 1}
at     = [0.7175, 10.0]

[[case]]
name   = "metal5_space_over"
shapes = [["Metal5", 0.0,   0.0, 0.6,   20.0],
          ["Metal5", 0.845, 0.0, 1.045, 20.0]]

[[case]]
name   = "metal_layers_apart"
about  = "a wide Metal2 line over a Metal3 line is no space"
shapes = [["Metal2", 0.0, 0.0, 0.6, 20.0],
          ["Metal3", 0.7, 0.0, 0.9, 20.0]]

# ---------------------------------------------------------------------------
# Metal1 to Metal5, 0.6 um where width and run pass 10 um
# ---------------------------------------------------------------------------
[[case]]
name   = "metal1_10um_space_under"
shapes = [["Metal1", 0.0,   0.0, 12.0,  12.0],
          ["Metal1", 12.59, 0.0, 13.09, 12.0]]
expect = {metal_10um_space = 1}
at     = [12.295, 6.0]

[[case]]
name   = "metal1_10um_space_over"
shapes = [["Metal1", 0.0,   0.0, 12.0,  12.0],
          ["Metal1", 12.61, 0.0, 13.11, 12.0]]

[[case]]
name   = "metal3_10um_space_under"
shapes = [["Metal3", 0.0, 12.59, 12.0, 13.09],
          ["Metal3", 0.0, 0.0,   12.0, 12.0]]
expect = {metal_10um_space = 1}
at     = [6.0, 12.295]

[[case]]
name   = "metal5_10um_space_over"
shapes = [["Metal5", 0.0,   0.0, 12.0,  12.0],
          ["Metal5", 12.61, 0.0, 13.11, 12.0]]

[[case]]
name   = "metal1_10um_width_under"
shapes = [["Metal1", 0.0,  0.0, 9.9,  12.0],
          ["Metal1", 10.4, 0.0, 10.9, 12.0]]

[[case]]
name   = "metal1_10um_width_over"
shapes = [["Metal1", 0.0,   0.0, 10.1, 12.0],
          ["Metal1", 10.6,  0.0, 11.1, 12.0]]
expect = {metal_10um_space = 1}
at     = [10.35, 6.0]

[[case]]
name   = "metal4_10um_run_under"
shapes = [["Metal4", 0.0,  0.0, 12.0, 20.0],
          ["Metal4", 12.5, 5.0, 13.0, 14.9]]

[[case]]
name   = "metal4_10um_run_over"
shapes = [["Metal4", 0.0,  0.0, 12.0, 20.0],
          ["Metal4", 12.5, 5.0, 13.0, 15.1]]
expect = {metal_10um_space = 1}
at     = [12.25, 10.05]

[[case]]
name   = "metal2_10um_and_wide"
about  = "a space under both limits counts once in each figure"
shapes = [["Metal2", 0.0,  0.0, 12.0, 12.0],
          ["Metal2", 12.22, 0.0, 12.42, 12.0]]
expect = {metal2_5_wide_space = 1, metal_10um_space = 1}

# ---------------------------------------------------------------------------
# TopMetal2, 5 um beside a line wider than 5 um over a run above 50 um
# ---------------------------------------------------------------------------
[[case]]
name   = "topmetal2_space_under"
shapes = [["TopMetal2", 0.0,  0.0, 6.0,  60.0],
          ["TopMetal2", 10.9, 0.0, 12.9, 60.0]]
expect = {topmetal2_wide_space = 1}
at     = [8.45, 30.0]

[[case]]
name   = "topmetal2_space_over"
shapes = [["TopMetal2", 0.0,  0.0, 6.0,  60.0],
          ["TopMetal2", 11.1, 0.0, 13.1, 60.0]]

[[case]]
name   = "topmetal2_wide_right"
shapes = [["TopMetal2", 0.0, 0.0, 2.0,  60.0],
          ["TopMetal2", 6.9, 0.0, 12.9, 60.0]]
expect = {topmetal2_wide_space = 1}
at     = [4.45, 30.0]

[[case]]
name   = "topmetal2_wide_below"
shapes = [["TopMetal2", 0.0, 0.0,  60.0, 6.0],
          ["TopMetal2", 0.0, 10.9, 60.0, 12.9]]
expect = {topmetal2_wide_space = 1}
at     = [30.0, 8.45]

[[case]]
name   = "topmetal2_width_under"
shapes = [["TopMetal2", 0.0, 0.0, 4.9, 60.0],
          ["TopMetal2", 7.9, 0.0, 9.9, 60.0]]

[[case]]
name   = "topmetal2_width_over"
shapes = [["TopMetal2", 0.0, 0.0, 5.1, 60.0],
          ["TopMetal2", 8.1, 0.0, 10.1, 60.0]]
expect = {topmetal2_wide_space = 1}
at     = [6.6, 30.0]

[[case]]
name   = "topmetal2_run_under"
shapes = [["TopMetal2", 0.0, 0.0,  6.0, 80.0],
          ["TopMetal2", 9.0, 10.0, 11.0, 59.0]]

[[case]]
name   = "topmetal2_run_over"
shapes = [["TopMetal2", 0.0, 0.0,  6.0, 80.0],
          ["TopMetal2", 9.0, 10.0, 11.0, 61.0]]
expect = {topmetal2_wide_space = 1}
at     = [7.5, 35.5]

[[case]]
name   = "topmetal2_inductor"
about  = "the kit leaves wide TopMetal2 under IND out of TM2.bR"
shapes = [["TopMetal2", 0.0,  0.0, 6.0,  60.0],
          ["TopMetal2", 10.9, 0.0, 12.9, 60.0],
          ["IND",       -1.0, -1.0, 7.0, 61.0]]

# ---------------------------------------------------------------------------
# LU.b, every part of N+ Activ outside a well within 20 um of a substrate tie
# ---------------------------------------------------------------------------
[[case]]
name   = "tie_at_19um"
about  = "the far side of the N+ area is 19 um from the tie"
shapes = [["Activ", 0.0,  0.0,  2.0,  2.0],
          ["Activ", 19.0, -0.5, 20.0, 2.5],
          ["pSD",   18.8, -0.7, 20.2, 2.7]]

[[case]]
name   = "tie_at_21um"
shapes = [["Activ", 0.0,  0.0,  2.0,  2.0],
          ["Activ", 21.0, -0.5, 22.0, 2.5],
          ["pSD",   20.8, -0.7, 22.2, 2.7]]
expect = {lu_b = 1}
at     = [0.5, 1.0]

[[case]]
name   = "small_nplus_tie_at_19um"
shapes = [["Activ", 0.0,  0.0,  0.3,  0.3],
          ["Activ", 19.3, -0.5, 20.3, 0.8],
          ["pSD",   19.1, -0.7, 20.5, 1.0]]

[[case]]
name   = "small_nplus_tie_at_21um"
shapes = [["Activ", 0.0,  0.0,  0.3,  0.3],
          ["Activ", 21.3, -0.5, 22.3, 0.8],
          ["pSD",   21.1, -0.7, 22.5, 1.0]]
expect = {lu_b = 1}
at     = [0.15, 0.15]

[[case]]
name   = "tie_left_at_21um"
shapes = [["Activ", -20.0, -0.5, -19.0, 2.5],
          ["pSD",   -20.2, -0.7, -18.8, 2.7],
          ["Activ", 0.0,   0.0,  2.0,   2.0]]
expect = {lu_b = 1}
at     = [1.5, 1.0]

[[case]]
name   = "tie_below_at_19um"
shapes = [["Activ", 0.0,  0.0,   2.0, 2.0],
          ["Activ", -0.5, -18.0, 2.5, -17.0],
          ["pSD",   -0.7, -18.2, 2.7, -16.8]]

[[case]]
name   = "tie_below_at_21um"
shapes = [["Activ", 0.0,  0.0,   2.0, 2.0],
          ["Activ", -0.5, -20.0, 2.5, -19.0],
          ["pSD",   -0.7, -20.2, 2.7, -18.8]]
expect = {lu_b = 1}
at     = [1.0, 1.5]

[[case]]
name   = "tie_diagonal_at_21um"
about  = "a tie corner 15 um across and 15 um up is 21.2 um away"
shapes = [["Activ", 0.0,  0.0,  1.0,  1.0],
          ["Activ", 15.0, 15.0, 16.0, 16.0],
          ["pSD",   14.8, 14.8, 16.2, 16.2]]
expect = {lu_b = 1}

[[case]]
name   = "tie_diagonal_at_19um"
about  = "a tie corner 13.4 um across and 13.4 um up is 18.95 um away"
shapes = [["Activ", 0.0,  0.0,  1.0,  1.0],
          ["Activ", 13.4, 13.4, 14.4, 14.4],
          ["pSD",   13.2, 13.2, 14.6, 14.6]]

[[case]]
name   = "tie_at_19_95um"
shapes = [["Activ", 0.0,   0.0,  2.0,   2.0],
          ["Activ", 19.95, -0.5, 20.95, 2.5],
          ["pSD",   19.75, -0.7, 21.15, 2.7]]

[[case]]
name   = "tie_at_20_05um"
shapes = [["Activ", 0.0,   0.0,  2.0,   2.0],
          ["Activ", 20.05, -0.5, 21.05, 2.5],
          ["pSD",   19.85, -0.7, 21.25, 2.7]]
expect = {lu_b = 1}
at     = [0.025, 1.0]

[[case]]
name   = "tie_off_axis_at_19_97um"
about  = "a tie corner 19.874 um across and 1.957 um up, between corners of a coarse circle"
shapes = [["Activ", 0.0,    0.0,   1.0,    1.0],
          ["Activ", 19.874, 1.957, 20.874, 2.957],
          ["pSD",   19.674, 1.757, 21.074, 3.157]]

[[case]]
name   = "tie_off_axis_at_20_03um"
shapes = [["Activ", 0.0,    0.0,   1.0,    1.0],
          ["Activ", 19.933, 1.963, 20.933, 2.963],
          ["pSD",   19.733, 1.763, 21.133, 3.163]]
expect = {lu_b = 1}

[[case]]
name   = "long_nplus_far_end"
about  = "a tie beside one end of a 40 um strip reaches its first 19 um"
shapes = [["Activ", 0.0,  0.0,  40.0, 1.0],
          ["Activ", -2.0, -0.5, -1.0, 1.5],
          ["pSD",   -2.2, -0.7, -0.8, 1.7]]
expect = {lu_b = 1}
at     = [29.5, 0.5]

[[case]]
name   = "nplus_in_nwell"
shapes = [["Activ", 0.0,  0.0,  2.0, 2.0],
          ["NWell", -1.0, -1.0, 3.0, 3.0]]

[[case]]
name   = "nplus_without_tie"
shapes = [["Activ", 0.0, 0.0, 2.0, 2.0]]
expect = {lu_b = 1}
at     = [1.0, 1.0]

[[case]]
name   = "pplus_in_nwell_is_no_tie"
shapes = [["Activ", 0.0, 0.0,  2.0, 2.0],
          ["Activ", 5.0, 0.0,  6.0, 1.0],
          ["pSD",   4.8, -0.2, 6.2, 1.2],
          ["NWell", 4.0, -1.0, 7.0, 2.0]]
expect = {lu_b = 1}
at     = [1.0, 1.0]

[[case]]
name   = "nsd_block_is_no_nplus"
shapes = [["Activ",     0.0,  0.0,  2.0, 2.0],
          ["nSD.block", -0.2, -0.2, 2.2, 2.2]]

[[case]]
name   = "far_area_listed_first"
shapes = [["Activ", 40.0, 0.0,  42.0, 2.0],
          ["Activ", 0.0,  0.0,  2.0,  2.0],
          ["Activ", 5.0,  0.0,  6.0,  1.0],
          ["pSD",   4.8,  -0.2, 6.2,  1.2]]
expect = {lu_b = 1}
at     = [41.0, 1.0]

[[case]]
name   = "far_area_listed_last"
shapes = [["Activ", 5.0,  0.0,  6.0,  1.0],
          ["pSD",   4.8,  -0.2, 6.2,  1.2],
          ["Activ", 0.0,  0.0,  2.0,  2.0],
          ["Activ", 40.0, 0.0,  42.0, 2.0]]
expect = {lu_b = 1}
at     = [41.0, 1.0]
