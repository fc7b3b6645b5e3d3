# ------------------------------------------------------------------------------
# spec_unsized.tcl     specification with no sizing under build
# ------------------------------------------------------------------------------

set spec {
    name     unsized
    kit      sky130A
    bits     8
    vrefh    1.0
    limits   signoff/rdac8.limits.toml
}
