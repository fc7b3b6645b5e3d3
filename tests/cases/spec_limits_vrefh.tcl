# ------------------------------------------------------------------------------
# spec_limits_vrefh.tcl     specification whose corners disagree on vrefh
# ------------------------------------------------------------------------------

set spec {
    name     rdac8
    kit      sky130A
    bits     8
    vrefh    1.0
    limits   tests/cases/limits_vrefh.toml
}
