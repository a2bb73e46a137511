# ----------------------------------------------------------------------------
# config_garbled.toml : sign-off configuration with a row it cannot read
# ----------------------------------------------------------------------------

include = "signoff/lna.limits.toml"
name    = "lna"

[library]
cells = ["lna_core", "lna_casgate", "lna_buffer"]

[[spec]]
name   = "iip3_twotone"
figure = "twotone.iip3_dbm"
min    = -10 dBm
