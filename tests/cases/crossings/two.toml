# ----------------------------------------------------------------------------
# two.toml : test configuration with two corners
# ----------------------------------------------------------------------------

include = "signoff/lna.toml"

[[corner]]
name    = "ss_cold"   # slow and cold
process = "ss"
vdd     = 1.62
temp    = -40

[[corner]]
process = "ff"
name    = "ff_hot"
vdd     = 1.62
temp    = 85
