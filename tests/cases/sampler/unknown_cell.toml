# a row cell that the library does not hold
[library]
cells = ["fc_inv_1", "fc_th22_1", "fcs_th22_1", "fc_th22_9", "fc_tap_1"]
schematic = "cdl/{cell}.cdl"
