# ------------------------------------------------------------------------------
# spec_bits12.tcl     specification with twelve bits
# ------------------------------------------------------------------------------

set spec {
    name     rdac8
    kit      sky130A
    bits     12
    vrefh    1.0
    limits   signoff/rdac8.limits.toml
}
