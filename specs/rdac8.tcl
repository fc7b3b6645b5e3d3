# ------------------------------------------------------------------------------
# rdac8.tcl     specification of the 8-bit resistor-string DAC
# ------------------------------------------------------------------------------
#
# The unit size is provisional until the sizing module chooses it.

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
