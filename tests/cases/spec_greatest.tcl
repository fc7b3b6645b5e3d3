# ------------------------------------------------------------------------------
# spec_greatest.tcl     greatest bits, width and length accepted
# ------------------------------------------------------------------------------

set spec {
    name     rdac8
    kit      sky130A
    bits     10
    vrefh    1.0
    limits   signoff/rdac8.limits.toml
    unit {
        width    5.73
        length   100.0
    }
}
