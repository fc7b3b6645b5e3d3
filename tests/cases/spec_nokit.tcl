# ------------------------------------------------------------------------------
# spec_nokit.tcl     specification naming a kit that is absent
# ------------------------------------------------------------------------------

set spec {
    name     rdac8
    kit      nokit
    bits     8
    vrefh    1.0
    limits   signoff/rdac8.limits.toml
}
