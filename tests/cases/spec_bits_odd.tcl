# ------------------------------------------------------------------------------
# spec_bits_odd.tcl     specification with an odd bit count
# ------------------------------------------------------------------------------

set spec {
    name     rdac8
    kit      sky130A
    bits     7
    vrefh    1.0
    limits   signoff/rdac8.limits.toml
}
