# ----------------------------------------------------------------------------
# none.toml : test configuration without a corner
# ----------------------------------------------------------------------------

include = "signoff/lna.toml"
