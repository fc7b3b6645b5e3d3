* extracted_core.spice  stand-in of an extracted core for the post-layout step
.subckt rdac8_core VREFH VREFL VOUT C1 SEL0 VSS VDDA
X0 VOUT__1 SEL0 ROOT0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
Cw0 VOUT VSS 4e-15
Cw1 VOUT__1 VSS 6e-15
Cw2 VOUT__label3xt0 C1 0.05f
+
Cw3 VOUT SEL0
+ 2e-16
Cw4 VOUT VOUT__1 9e-15
Cw5 C1 VSS 3e-15
Rw0 VOUT VOUT__1 12.5
.ends rdac8_core
