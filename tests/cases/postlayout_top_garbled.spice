* postlayout_top_garbled.spice  extracted top cell with a coupling of no value
.subckt rdac8 VDDA VCCD VSS VREFH VREFL D7 D6 D5 D4 D3 D2 D1 D0 LOAD VOUT
C0 vout VSS 20e-15
C1 d3 vout 0.02e-15x
.ends rdac8
