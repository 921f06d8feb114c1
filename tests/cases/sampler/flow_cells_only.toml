# only cells that the flow places, so the pipeline has no register
[library]
cells = ["fc_tap_1", "fc_fill_1", "fc_fill_2"]
schematic = "cdl/{cell}.cdl"
