# fcs_th22_1 taken out of the rows, and a block cell that is no row cell
[library]
cells = ["fc_inv_1", "fc_th22_1", "fcs_th22_1", "fc_tap_1", "fc_fill_1"]
schematic = "cdl/{cell}.cdl"

[[cell]]
name = "fcs_th22_1"
row = false

[[cell]]
name = "fa_stage_static"
row = false
