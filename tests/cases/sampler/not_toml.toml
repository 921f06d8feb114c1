# a table that is never closed
[library
cells = ["fc_inv_1", "fc_th22_1"]
