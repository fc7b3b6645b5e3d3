# ------------------------------------------------------------------------------
# sizing_length_offgrid.tcl     unit length off the manufacturing grid
# ------------------------------------------------------------------------------

set sizing {
    unit {
        width    2.85
        length   2.0025
    }
}
