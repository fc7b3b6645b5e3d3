# char_incomplete.tcl: a coefficient file without coefficients
set char {
    stamp {ngspice ngspice-45 kit sky130A}
    corners {}
    ends {}
}
