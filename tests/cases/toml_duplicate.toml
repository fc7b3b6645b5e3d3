# ------------------------------------------------------------------------------
# toml_duplicate.toml     limits file with a key given twice
# ------------------------------------------------------------------------------

[[spec]]
name = "dnl"
max  = 0.25
max  = 0.5
