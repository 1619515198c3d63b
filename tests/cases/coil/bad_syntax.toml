# ---------------------------------------------------------------------------
#  bad_syntax.toml  broken TOML, a value without a key
# ---------------------------------------------------------------------------

= "octagon"
turns                = 2
width_um             = 12.0
spacing_um           = 8.5
outer_um             = 300.0
layer                = "TopMetal2"
tc1_ppm_per_k        = 3800
underpass_layer      = "TopMetal1"
underpass_length_um  = 40.0
underpass_vias       = 36
lead_length_um       = 150.0
lead_width_um        = 20.0
lead_spacing_um      = 5.0
shield               = true
shield_layer         = "GatPoly"
shield_finger_um     = 2.0
shield_slot_um       = 2.0
shield_margin_um     = 10.0
substrate_ohm_cm     = 50.0
substrate_tie_gap_um = 30.0
