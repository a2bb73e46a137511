# ----------------------------------------------------------------------------
# nameless.toml : test configuration, a corner without a name
# ----------------------------------------------------------------------------

include = "signoff/lna.toml"

[[corner]]
name    = "ss_cold"
process = "ss"

[[corner]]
process = "ff"
vdd     = 1.62
