# ------------------------------------------------------------------------------
# spec_vrefh_negative.tcl     specification with a negative reference
# ------------------------------------------------------------------------------

set spec {
    name     rdac8
    kit      sky130A
    bits     8
    vrefh    -1
    limits   signoff/rdac8.limits.toml
}
