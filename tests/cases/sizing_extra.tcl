# ------------------------------------------------------------------------------
# sizing_extra.tcl     unit with entries beyond width and length
# ------------------------------------------------------------------------------

set sizing {
    unit {
        width    1.41
        length   10.0
        ohms     7000
    }
    rows     16
}
