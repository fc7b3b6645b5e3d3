# char_garbled.tcl: a coefficient file cut off inside its dictionary
set char {
    stamp {ngspice ngspice-45
