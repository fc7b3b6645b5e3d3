# ------------------------------------------------------------------------------
# toml_forms.toml     every value form the limits reader accepts
# ------------------------------------------------------------------------------

title    = "rdac # 8"                # trailing comment
quoted   = "say \"a # b\"\tdone"
enabled  = true
locked   = false
counts   = [1, 2, 3]
names    = ["a#b", "c"]
empty    = []
trailing = [4, 5,]
nested   = {inner = {depth = 2}, flag = true, label = "x # y"}
negative = -40
exponent = 1.5e-3
grouped  = 1_000

[table]
key = "value"

[[item]]
name = "first"

[[item]]
name = "second"
