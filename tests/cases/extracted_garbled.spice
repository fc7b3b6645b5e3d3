* extracted_garbled.spice  extracted core with a capacitor of no value
.subckt rdac8_core VREFH VREFL VOUT VSS
Cw0 VOUT VSS 4e-15
Cw1 VOUT VSS four
.ends rdac8_core
