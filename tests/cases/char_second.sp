* ------------------------------------------------------------------------------
* char_second.sp     second simulation of drive current and capacitance
* ------------------------------------------------------------------------------
* Included after a corner header that sets vdda, vccd and vrefh. The drive
* currents come from a plain operating point at the header's temperature,
* the capacitances from the charge that a 10 mV ramp of 10 ns moves.

* drive currents
Vsd_gate  sd_gate  0 {vccd}
Vsd_drain sd_drain 0 {vdda}
Xsd_n sd_drain sd_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
Vsd_pmos  sd_pmos  0 {vdda}
Xsd_p 0 0 sd_pmos sd_pmos sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5

* gate and drain ramps of 4 um switches
Vsd_tap  sd_tap  0 {vrefh / 2}
Vsd_ramp sd_ramp 0 pwl(0 {vdda} 2n {vdda} 12n {vdda + 0.01} 20n {vdda + 0.01})
Xsd_gate sd_tap sd_ramp sd_tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
Vsd_jramp sd_jramp 0 pwl(0 {vrefh / 2} 2n {vrefh / 2} 12n {vrefh / 2 + 0.01} 20n {vrefh / 2 + 0.01})
Xsd_junction sd_jramp 0 sd_tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5

.control
op
let ng5 = -i(Vsd_drain)
let pg5 = -i(Vsd_pmos)
echo "second_ng5 = $&ng5"
echo "second_pg5 = $&pg5"
tran 0.05n 20n
let last = length(time) - 1
let gate = integ(-i(Vsd_ramp))
let cgate = gate[last] / 0.01 / 4
let drain = integ(-i(Vsd_jramp))
let cjunction = drain[last] / 0.01 / 4
echo "second_cgate = $&cgate"
echo "second_cjunction = $&cjunction"
.endc
