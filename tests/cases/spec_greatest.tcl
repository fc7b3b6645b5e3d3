# ------------------------------------------------------------------------------
# spec_greatest.tcl     greatest bits accepted
# ------------------------------------------------------------------------------

set spec {
    name     rdac8
    kit      sky130A
    bits     10
    vrefh    1.0
    limits   signoff/rdac8.limits.toml
}
