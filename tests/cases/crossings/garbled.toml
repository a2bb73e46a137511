# ----------------------------------------------------------------------------
# garbled.toml : test configuration with an unreadable corner name
# ----------------------------------------------------------------------------

include = "signoff/lna.toml"

[[corner]]
name    = ss_cold
process = "ss"
