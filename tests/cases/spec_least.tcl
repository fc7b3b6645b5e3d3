# ------------------------------------------------------------------------------
# spec_least.tcl     least bits accepted
# ------------------------------------------------------------------------------

set spec {
    name     rdac8
    kit      sky130A
    bits     4
    vrefh    1.0
    limits   signoff/rdac8.limits.toml
}
