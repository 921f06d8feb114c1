# the inverter's schematic with its input marked as an output
[library]
cells = ["fc_inv_1", "fc_th22_1", "fcs_th22_1"]
schematic = "cdl/{cell}.cdl"

[[cell]]
name = "fc_inv_1"
schematic = "tests/cases/sampler/fc_inv_1_turned.cdl"
