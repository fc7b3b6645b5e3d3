# ------------------------------------------------------------------------------
# spec_garbled.tcl     specification with an unclosed brace
# ------------------------------------------------------------------------------

set spec {
    name     rdac8
    kit      sky130A
    bits     8
    vrefh    1.0
    limits   signoff/rdac8.limits.toml
