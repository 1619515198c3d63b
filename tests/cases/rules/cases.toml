# ---------------------------------------------------------------------------
#  cases.toml   small drawn cases for the own rule check
# ---------------------------------------------------------------------------
# Each box is [layer, datatype, x1, y1, x2, y2] in um. A tie is active, pSD
# and a contact. "expect" gives the count of each figure that must come out.

[[case]]
name   = "tie_within_reach"
expect = { lu_b = 0 }
boxes  = [[1, 0, 0, 0, 2, 2],
          [1, 0, 15, 0, 16, 1], [14, 0, 14.8, -0.2, 16.2, 1.2], [6, 0, 15.4, 0.4, 15.56, 0.56]]

[[case]]
name   = "tie_out_of_reach"
expect = { lu_b = 1 }
boxes  = [[1, 0, 0, 0, 2, 2],
          [1, 0, 23, 0, 24, 1], [14, 0, 22.8, -0.2, 24.2, 1.2], [6, 0, 23.4, 0.4, 23.56, 0.56]]

# A strip that reaches a tie at one end only: the kit's deck passes it.
[[case]]
name   = "long_strip_one_tie"
expect = { lu_b = 1 }
boxes  = [[1, 0, 0, 0, 40, 1],
          [1, 0, -3, 0, -2, 1], [14, 0, -3.2, -0.2, -1.8, 1.2], [6, 0, -2.6, 0.4, -2.44, 0.56]]

# 14.5 um in x and y is 20.5 um away, which a square or octagon reach would pass.
[[case]]
name   = "tie_on_the_diagonal"
expect = { lu_b = 1 }
boxes  = [[1, 0, 0, 0, 0.5, 0.5],
          [1, 0, 15, 15, 16, 16], [14, 0, 14.8, 14.8, 16.2, 16.2], [6, 0, 15.4, 15.4, 15.56, 15.56]]

[[case]]
name   = "n_active_in_well"
expect = { lu_b = 0 }
boxes  = [[1, 0, 0, 0, 2, 2], [31, 0, -1, -1, 3, 3]]

[[case]]
name   = "tie_without_contact"
expect = { lu_b = 1 }
boxes  = [[1, 0, 0, 0, 2, 2],
          [1, 0, 5, 0, 6, 1], [14, 0, 4.8, -0.2, 6.2, 1.2]]

[[case]]
name   = "metal1_wide_close"
expect = { metal1_wide_0p22 = 1 }
boxes  = [[8, 0, 0, 0, 5, 0.5], [8, 0, 0, 0.7, 5, 0.9]]

[[case]]
name   = "metal1_wide_at_rule"
expect = { metal1_wide_0p22 = 0 }
boxes  = [[8, 0, 0, 0, 5, 0.5], [8, 0, 0, 0.72, 5, 0.92]]

[[case]]
name   = "metal1_narrow_close"
expect = { metal1_wide_0p22 = 0 }
boxes  = [[8, 0, 0, 0, 5, 0.3], [8, 0, 0, 0.5, 5, 0.8]]

[[case]]
name   = "metal1_wide_short_run"
expect = { metal1_wide_0p22 = 0 }
boxes  = [[8, 0, 0, 0, 5, 0.5], [8, 0, 0, 0.7, 0.8, 0.9]]

# A narrow stub off a wide line: the stub's side follows the narrow rule.
[[case]]
name   = "metal1_narrow_stub_of_wide_line"
expect = { metal1_wide_0p22 = 0 }
boxes  = [[8, 0, 0, 0, 5, 0.5], [8, 0, 4.8, 0.5, 5, 3], [8, 0, 4.4, 1, 4.6, 3]]

[[case]]
name   = "metal2_wide_close"
expect = { metal2_wide_0p24 = 1 }
boxes  = [[10, 0, 0, 0, 5, 0.5], [10, 0, 0, 0.73, 5, 0.93]]

[[case]]
name   = "metal2_wide_at_rule"
expect = { metal2_wide_0p24 = 0 }
boxes  = [[10, 0, 0, 0, 5, 0.5], [10, 0, 0, 0.74, 5, 0.94]]

[[case]]
name   = "metal4_very_wide_close"
expect = { metal4_wide_0p24 = 0, metal4_wide_0p6 = 1 }
boxes  = [[50, 0, 0, 0, 20, 12], [50, 0, 0, 12.5, 20, 13]]

[[case]]
name   = "metal4_very_wide_short_run"
expect = { metal4_wide_0p6 = 0 }
boxes  = [[50, 0, 0, 0, 20, 12], [50, 0, 0, 12.5, 9, 13]]

[[case]]
name   = "topmetal2_wide_close"
expect = { topmetal2_wide_5p0 = 1 }
boxes  = [[134, 0, 0, 0, 60, 6], [134, 0, 0, 10, 60, 12]]

[[case]]
name   = "topmetal2_wide_short_run"
expect = { topmetal2_wide_5p0 = 0 }
boxes  = [[134, 0, 0, 0, 60, 6], [134, 0, 0, 10, 40, 12]]
