# ------------------------------------------------------------------------------
# spec_vrefh_zero.tcl     specification with a zero reference
# ------------------------------------------------------------------------------

set spec {
    name     rdac8
    kit      sky130A
    bits     8
    vrefh    0
    limits   signoff/rdac8.limits.toml
}
