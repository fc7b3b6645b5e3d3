# ------------------------------------------------------------------------------
# sizing_length_halfgrid.tcl     unit length between two 0.01 um grid points
# ------------------------------------------------------------------------------

set sizing {
    unit {
        width    2.85
        length   2.495
    }
}
