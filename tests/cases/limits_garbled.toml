# ------------------------------------------------------------------------------
# limits_garbled.toml     limits file with an unreadable line
# ------------------------------------------------------------------------------

kind = "analog"

corner tt 3.3 27
