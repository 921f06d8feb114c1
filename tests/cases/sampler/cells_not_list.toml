# [library] cells as one string instead of a list
[library]
cells = "fc_inv_1 fc_th22_1 fcs_th22_1"
schematic = "cdl/{cell}.cdl"
