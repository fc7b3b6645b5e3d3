* postlayout_top.spice  stand-in of the extracted top cell rdac8 at code 128
* The core's nets sit under xcore, the strip's under xstrip. VOUT and the
* selected path couple to VDDA, to the lines held high and to the filtered
* branch, an off-path node of the tree and tap 200 to lines held high and
* VDDA, and the path to three toggling nets (D3, a delay-stage node of bit
* 3 on two path nets, and L) and to held nets of the strip (a latch output,
* a decoder node, a driver output). Every pin, L, LB, bit slice and the
* LOAD shifter has a net.
.subckt rdac8 VDDA VCCD VSS VREFH VREFL D7 D6 D5 D4 D3 D2 D1 D0 LOAD VOUT
* output node and selected path
C0 vout VSS 20e-15
C1 xcore_tap128 VSS 10e-15
C2 xcore_xsw_xt8_n3_0 VSS 0.4e-15
* VDDA, lines held high and the filtered branch
C3 vout VDDA 1e-15
C4 xcore_tap128 VDDA 0.1e-15
C5 xcore_xsw_xt8_n1_0 leafb8 2e-15
C6 xcore_xsw_xt8_n2_0 c1b 1e-15
C7 xcore_xsw_root8 sel8 0.2e-15
C8 vout c3b 0.5e-15
C9 vout xstrip_vddf 0.3e-15
C10 c2b VSS 1e-15
* lines held low and another row
C11 vout c3 0.7e-15
C12 xcore_xsw_xt8_n1_0 leaf8 0.3e-15
C13 xcore_xsw_xt7_n1_0 leafb8 3e-15
* off the path: a node of the selected tree and a tap of the string
C14 xcore_xsw_xt8_n1_1 c1b 0.4e-15
C15 xcore_tap200 VDDA 0.6e-15
* toggling nets into the path
C16 d3 vout 0.02e-15
C17 xstrip_xb3_xd_n2 xcore_xsw_xt8_n1_0 0.012e-15
C18 vout xstrip_xb3_xd_n2 0.003e-15
C19 xstrip_l xcore_xsw_root8 0.004e-15
* toggling nets elsewhere
C20 d3 VSS 5e-15
C21 xstrip_lb xcore_xsw_xt8_n1_1 0.05e-15
* held nets of the strip into the path
C22 xstrip_q3 vout 0.05e-15
C23 xstrip_xdec_nd8 xcore_tap128 0.03e-15
C24 xstrip_a0b vout 0.02e-15
* the other pins and code-path cells
C25 d0 VSS 5e-15
C26 d1 VSS 5e-15
C27 d2 VSS 5e-15
C28 d4 VSS 5e-15
C29 d5 VSS 5e-15
C30 d6 VSS 5e-15
C31 d7 VSS 5e-15
C32 load VSS 5e-15
C33 xstrip_lb VSS 2e-15
C34 xstrip_xb0_xs_x VSS 1e-15
C35 xstrip_xb1_xs_y VSS 1e-15
C36 xstrip_xb2_ds VSS 1e-15
C37 xstrip_xb4_dd VSS 1e-15
C38 xstrip_xb5_xl_m VSS 1e-15
C39 xstrip_xb6_xs_inb VSS 1e-15
C40 xstrip_xb7_xd_n1 VSS 1e-15
C41 xstrip_xsload_y VSS 1e-15
.ends rdac8
