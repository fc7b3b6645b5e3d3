# ------------------------------------------------------------------------------
# spec_nolimits.tcl     specification whose limits file is absent
# ------------------------------------------------------------------------------

set spec {
    name     rdac8
    kit      sky130A
    bits     8
    vrefh    1.0
    limits   tests/cases/limits_absent.toml
}
