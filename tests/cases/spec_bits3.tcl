# ------------------------------------------------------------------------------
# spec_bits3.tcl     specification with three bits
# ------------------------------------------------------------------------------

set spec {
    name     rdac8
    kit      sky130A
    bits     3
    vrefh    1.0
    limits   signoff/rdac8.limits.toml
}
