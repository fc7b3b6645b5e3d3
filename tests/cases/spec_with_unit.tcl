# ------------------------------------------------------------------------------
# spec_with_unit.tcl     specification that still gives the unit
# ------------------------------------------------------------------------------

set spec {
    name     rdac8
    kit      sky130A
    bits     8
    vrefh    1.0
    limits   signoff/rdac8.limits.toml
    unit {
        width    2.85
        length   2.0
    }
}
