* ------------------------------------------------------------------------------
* shifter_thin_on_vdda.spice     level shifter with its input PMOS on VDDA
* ------------------------------------------------------------------------------
* The schematic's shifter with the source and body of XIP moved from VCCD
* to VDDA, which puts a 1.8 V device across the 3.3 V supply.

.subckt rdac8_shifter IN OUT OUTB VCCD VDDA VSS
XIN INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP INB IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.13 l=0.15
XN1 X IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=0.5
XN2 Y INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=0.5
XP1 X Y VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5
XP2 Y X VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5
XBT1N BT_1 Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XBT1P BT_1 Y VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.91 l=0.5
XBT2N OUT BT_1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=0.5
XBT2P OUT BT_1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.59 l=0.5
XBC1N BC_1 X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XBC1P BC_1 X VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.91 l=0.5
XBC2N OUTB BC_1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=0.5
XBC2P OUTB BC_1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.59 l=0.5
.ends rdac8_shifter
