# ---------------------------------------------------------------------------
#  square3.toml     three-turn square coil without shield
# ---------------------------------------------------------------------------

shape                = "square"
turns                = 3
width_um             = 10.0
spacing_um           = 6.0
outer_um             = 220.0
layer                = "TopMetal2"
tc1_ppm_per_k        = 3800
underpass_layer      = "TopMetal1"
underpass_length_um  = 32.0
underpass_vias       = 25
lead_length_um       = 100.0
lead_width_um        = 10.0
lead_spacing_um      = 5.0
shield               = false
shield_layer         = "Metal1"
shield_finger_um     = 2.0
shield_slot_um       = 2.0
shield_margin_um     = 10.0
substrate_ohm_cm     = 50.0
substrate_tie_gap_um = 30.0
