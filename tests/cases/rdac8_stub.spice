* ------------------------------------------------------------------------------
* rdac8_stub.spice     ideal stand-in of rdac8 for bench tests
* ------------------------------------------------------------------------------
* VOUT is the latched code plus stub_offset LSB; the current from VREFH is
* stub_iref, scaled by 1 + stub_slope code/255. The code follows D while
* LOAD is high and is 0 while LOAD is low.

.subckt rdac8 VDDA VCCD VSS VREFH VREFL D7 D6 D5 D4 D3 D2 D1 D0 LOAD VOUT
BCODE code VSS V = v(LOAD) > v(VCCD) / 2 ?
+ (v(D7) > v(VCCD) / 2 ? 128 : 0) + (v(D6) > v(VCCD) / 2 ? 64 : 0)
+ + (v(D5) > v(VCCD) / 2 ? 32 : 0) + (v(D4) > v(VCCD) / 2 ? 16 : 0)
+ + (v(D3) > v(VCCD) / 2 ? 8 : 0) + (v(D2) > v(VCCD) / 2 ? 4 : 0)
+ + (v(D1) > v(VCCD) / 2 ? 2 : 0) + (v(D0) > v(VCCD) / 2 ? 1 : 0) : 0
BOUT VOUT VREFL V = v(VREFH, VREFL) * (v(code, VSS) + stub_offset) / 256
BREF VREFH VREFL I = stub_iref * (1 + stub_slope * v(code, VSS) / 255)
RSUPPLY VDDA VSS 1meg
.ends rdac8
