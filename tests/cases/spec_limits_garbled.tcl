# ------------------------------------------------------------------------------
# spec_limits_garbled.tcl     specification with an unreadable limits file
# ------------------------------------------------------------------------------

set spec {
    name     rdac8
    kit      sky130A
    bits     8
    vrefh    1.0
    limits   tests/cases/limits_garbled.toml
}
