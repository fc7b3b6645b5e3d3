# ------------------------------------------------------------------------------
# toml_unclosed.toml     limits file with an unclosed string
# ------------------------------------------------------------------------------

kind = "analog"
unit = "LSB
