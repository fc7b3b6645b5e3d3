# ------------------------------------------------------------------------------
# spec_width_undrawn.tcl     unit width that is not a drawn width
# ------------------------------------------------------------------------------

set spec {
    name     rdac8
    kit      sky130A
    bits     8
    vrefh    1.0
    limits   signoff/rdac8.limits.toml
    unit {
        width    2.84
        length   2.0
    }
}
