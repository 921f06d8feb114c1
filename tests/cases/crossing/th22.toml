# Release and turnaround of the extracted TH22s, timed from Z's own 50% crossing
#
# A ramp's time is its 50% point. at_ps counts from time 0, from_crossing_ps
# from Z's crossing in the run that has only the at_ps ramps. Ramps run from
# rail to rail. Every input starts low.

# Release: A leads so that a 200 ps fall can start before Z crosses, and B
# sets the gate. A then falls with B still high, so Z must stay high.

[[case]]
name = "fc_release_tt_1f"
cell = "fc_th22_1"
corner = "tt"
load_ff = 1
crossing = "rise"
events = [
  { input = "A", edge = "rise", ramp_ps = 20, at_ps = 100 },
  { input = "B", edge = "rise", ramp_ps = 20, at_ps = 300 },
  { input = "A", edge = "fall", ramp_ps = 200, from_crossing_ps = 0 },
]

[[case]]
name = "fc_release_tt_1f_50ps"
cell = "fc_th22_1"
corner = "tt"
load_ff = 1
crossing = "rise"
events = [
  { input = "A", edge = "rise", ramp_ps = 20, at_ps = 100 },
  { input = "B", edge = "rise", ramp_ps = 20, at_ps = 300 },
  { input = "A", edge = "fall", ramp_ps = 200, from_crossing_ps = 50 },
]

[[case]]
name = "fc_release_tt_10f"
cell = "fc_th22_1"
corner = "tt"
load_ff = 10
crossing = "rise"
events = [
  { input = "A", edge = "rise", ramp_ps = 20, at_ps = 100 },
  { input = "B", edge = "rise", ramp_ps = 20, at_ps = 300 },
  { input = "A", edge = "fall", ramp_ps = 200, from_crossing_ps = 0 },
]

[[case]]
name = "fc_release_tt_10f_50ps"
cell = "fc_th22_1"
corner = "tt"
load_ff = 10
crossing = "rise"
events = [
  { input = "A", edge = "rise", ramp_ps = 20, at_ps = 100 },
  { input = "B", edge = "rise", ramp_ps = 20, at_ps = 300 },
  { input = "A", edge = "fall", ramp_ps = 200, from_crossing_ps = 50 },
]

[[case]]
name = "fc_release_ss_1f"
cell = "fc_th22_1"
corner = "ss"
load_ff = 1
crossing = "rise"
events = [
  { input = "A", edge = "rise", ramp_ps = 20, at_ps = 100 },
  { input = "B", edge = "rise", ramp_ps = 20, at_ps = 300 },
  { input = "A", edge = "fall", ramp_ps = 200, from_crossing_ps = 0 },
]

[[case]]
name = "fc_release_ss_10f"
cell = "fc_th22_1"
corner = "ss"
load_ff = 10
crossing = "rise"
events = [
  { input = "A", edge = "rise", ramp_ps = 20, at_ps = 100 },
  { input = "B", edge = "rise", ramp_ps = 20, at_ps = 300 },
  { input = "A", edge = "fall", ramp_ps = 200, from_crossing_ps = 0 },
]

[[case]]
name = "fc_release_ss_10f_50ps"
cell = "fc_th22_1"
corner = "ss"
load_ff = 10
crossing = "rise"
events = [
  { input = "A", edge = "rise", ramp_ps = 20, at_ps = 100 },
  { input = "B", edge = "rise", ramp_ps = 20, at_ps = 300 },
  { input = "A", edge = "fall", ramp_ps = 200, from_crossing_ps = 50 },
]

[[case]]
name = "fc_release_fs_1f"
cell = "fc_th22_1"
corner = "fs"
load_ff = 1
crossing = "rise"
events = [
  { input = "A", edge = "rise", ramp_ps = 20, at_ps = 100 },
  { input = "B", edge = "rise", ramp_ps = 20, at_ps = 300 },
  { input = "A", edge = "fall", ramp_ps = 200, from_crossing_ps = 0 },
]

[[case]]
name = "fc_release_fs_10f"
cell = "fc_th22_1"
corner = "fs"
load_ff = 10
crossing = "rise"
events = [
  { input = "A", edge = "rise", ramp_ps = 20, at_ps = 100 },
  { input = "B", edge = "rise", ramp_ps = 20, at_ps = 300 },
  { input = "A", edge = "fall", ramp_ps = 200, from_crossing_ps = 0 },
]

[[case]]
name = "fc_release_fs_10f_50ps"
cell = "fc_th22_1"
corner = "fs"
load_ff = 10
crossing = "rise"
events = [
  { input = "A", edge = "rise", ramp_ps = 20, at_ps = 100 },
  { input = "B", edge = "rise", ramp_ps = 20, at_ps = 300 },
  { input = "A", edge = "fall", ramp_ps = 200, from_crossing_ps = 50 },
]

[[case]]
name = "fc_release_sf_1f"
cell = "fc_th22_1"
corner = "sf"
load_ff = 1
crossing = "rise"
events = [
  { input = "A", edge = "rise", ramp_ps = 20, at_ps = 100 },
  { input = "B", edge = "rise", ramp_ps = 20, at_ps = 300 },
  { input = "A", edge = "fall", ramp_ps = 200, from_crossing_ps = 0 },
]

[[case]]
name = "fc_release_sf_10f"
cell = "fc_th22_1"
corner = "sf"
load_ff = 10
crossing = "rise"
events = [
  { input = "A", edge = "rise", ramp_ps = 20, at_ps = 100 },
  { input = "B", edge = "rise", ramp_ps = 20, at_ps = 300 },
  { input = "A", edge = "fall", ramp_ps = 200, from_crossing_ps = 0 },
]

[[case]]
name = "fc_release_sf_10f_50ps"
cell = "fc_th22_1"
corner = "sf"
load_ff = 10
crossing = "rise"
events = [
  { input = "A", edge = "rise", ramp_ps = 20, at_ps = 100 },
  { input = "B", edge = "rise", ramp_ps = 20, at_ps = 300 },
  { input = "A", edge = "fall", ramp_ps = 200, from_crossing_ps = 50 },
]

[[case]]
name = "fc_release_sf125_1f"
cell = "fc_th22_1"
corner = "sf_125"
load_ff = 1
crossing = "rise"
events = [
  { input = "A", edge = "rise", ramp_ps = 20, at_ps = 100 },
  { input = "B", edge = "rise", ramp_ps = 20, at_ps = 300 },
  { input = "A", edge = "fall", ramp_ps = 200, from_crossing_ps = 0 },
]

[[case]]
name = "fcs_release_tt_1f"
cell = "fcs_th22_1"
corner = "tt"
load_ff = 1
crossing = "rise"
events = [
  { input = "A", edge = "rise", ramp_ps = 20, at_ps = 100 },
  { input = "B", edge = "rise", ramp_ps = 20, at_ps = 300 },
  { input = "A", edge = "fall", ramp_ps = 200, from_crossing_ps = 0 },
]

[[case]]
name = "fcs_release_sf_1f"
cell = "fcs_th22_1"
corner = "sf"
load_ff = 1
crossing = "rise"
events = [
  { input = "A", edge = "rise", ramp_ps = 20, at_ps = 100 },
  { input = "B", edge = "rise", ramp_ps = 20, at_ps = 300 },
  { input = "A", edge = "fall", ramp_ps = 200, from_crossing_ps = 0 },
]

# Release with A falling as fast as it rose

[[case]]
name = "fc_release_tt_1f_ramp20"
cell = "fc_th22_1"
corner = "tt"
load_ff = 1
crossing = "rise"
events = [
  { input = "A", edge = "rise", ramp_ps = 20, at_ps = 100 },
  { input = "B", edge = "rise", ramp_ps = 20, at_ps = 300 },
  { input = "A", edge = "fall", ramp_ps = 20, from_crossing_ps = 0 },
]

[[case]]
name = "fcs_release_tt_1f_ramp20"
cell = "fcs_th22_1"
corner = "tt"
load_ff = 1
crossing = "rise"
events = [
  { input = "A", edge = "rise", ramp_ps = 20, at_ps = 100 },
  { input = "B", edge = "rise", ramp_ps = 20, at_ps = 300 },
  { input = "A", edge = "fall", ramp_ps = 20, from_crossing_ps = 0 },
]

# Turnaround: DATA, NULL, then a partial DATA on A as Z falls through 50%, so
# Z must stay low.

[[case]]
name = "fc_turnaround_tt_1f"
cell = "fc_th22_1"
corner = "tt"
load_ff = 1
crossing = "fall"
events = [
  { input = "A", edge = "rise", ramp_ps = 20, at_ps = 100 },
  { input = "B", edge = "rise", ramp_ps = 20, at_ps = 100 },
  { input = "A", edge = "fall", ramp_ps = 20, at_ps = 1000 },
  { input = "B", edge = "fall", ramp_ps = 20, at_ps = 1000 },
  { input = "A", edge = "rise", ramp_ps = 20, from_crossing_ps = 0 },
]

[[case]]
name = "fcs_turnaround_tt_1f"
cell = "fcs_th22_1"
corner = "tt"
load_ff = 1
crossing = "fall"
events = [
  { input = "A", edge = "rise", ramp_ps = 20, at_ps = 100 },
  { input = "B", edge = "rise", ramp_ps = 20, at_ps = 100 },
  { input = "A", edge = "fall", ramp_ps = 20, at_ps = 1000 },
  { input = "B", edge = "fall", ramp_ps = 20, at_ps = 1000 },
  { input = "A", edge = "rise", ramp_ps = 20, from_crossing_ps = 0 },
]
