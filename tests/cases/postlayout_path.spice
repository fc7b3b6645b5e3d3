* postlayout_path.spice  stand-in of an extracted core with the path of code 128
* VOUT, the row's root, the tree nodes of leaf 0 and tap 128 of row 8,
* with couplings to VDDA, to lines that code 128 keeps high and low, and
* between the path's own nets; every line held high is present
.subckt rdac8_core VREFH VREFL C1 C1B C2 C2B C3 C3B LEAF8 LEAFB8 SEL8 VOUT VSS VDDA
X0 xsw_root8 SEL8 VOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
C0 VOUT VSS 20e-15
C1 VOUT VDDA 1e-15
C2 VOUT C3B 0.5e-15
C3 VOUT C3 0.7e-15
C4 xsw_xt8_n1_0 LEAFB8 2e-15
C5 xsw_xt8_n1_0 LEAF8 0.3e-15
C6 xsw_root8 SEL8 0.2e-15
C7 xsw_xt8_n2_0 C1B 1e-15
C8 xsw_xt8_n3_0 VSS 0.4e-15
C9 tap128 VSS 10e-15
C10 tap128 VDDA 0.1e-15
C11 xsw_xt8_n2_0 xsw_xt8_n1_0 0.5e-15
C12 xsw_xt7_n1_0 LEAFB8 3e-15
C13 C2B VSS 1e-15
.ends rdac8_core
