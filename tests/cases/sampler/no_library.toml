# a configuration with no [library] table
include = "signoff/flightcells.limits.toml"

[[cell]]
name = "fc_th22_1"
step_ns = 178000
