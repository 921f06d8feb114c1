# row given as a string
[library]
cells = ["fc_inv_1", "fc_th22_1", "fcs_th22_1"]
schematic = "cdl/{cell}.cdl"

[[cell]]
name = "fcs_th22_1"
row = "false"
