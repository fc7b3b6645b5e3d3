# ------------------------------------------------------------------------------
# spec_length_long.tcl     unit length just above the greatest
# ------------------------------------------------------------------------------

set spec {
    name     rdac8
    kit      sky130A
    bits     8
    vrefh    1.0
    limits   signoff/rdac8.limits.toml
    unit {
        width    2.85
        length   100.005
    }
}
