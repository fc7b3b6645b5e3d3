# ------------------------------------------------------------------------------
# spec_nokey.tcl     specification without a reference voltage
# ------------------------------------------------------------------------------

set spec {
    name     rdac8
    kit      sky130A
    bits     8
    limits   signoff/rdac8.limits.toml
}
