# ------------------------------------------------------------------------------
# limits_vrefh.toml     limits file with a corner at another vrefh
# ------------------------------------------------------------------------------

kind = "analog"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
params  = {vccd = 1.8, vrefh = 1.0}

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 3.0
temp    = 100
params  = {vccd = 1.6, vrefh = 1.2}

[[spec]]
name   = "dnl"
figure = "linearity.dnl_lsb"
max    = 0.25
