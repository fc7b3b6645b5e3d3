* ------------------------------------------------------------------------------
* mim_cap.sp     cap_mim_m3_1 capacitance of three squares
* ------------------------------------------------------------------------------
* Squares of 5, 10 and 20 um side, top plate (c0) driven by an AC source of
* 1 V at 1 MHz and bottom plate (c1) at ground. The imaginary part of the
* source current over 2 pi f is the capacitance. Printed:
* cmim_s<side> in farad. Runs before drive.sp, which moves the temperature.

Vmim_s5  mim_s5  0 dc 0 ac 1
Vmim_s10 mim_s10 0 dc 0 ac 1
Vmim_s20 mim_s20 0 dc 0 ac 1
Xmim_s5  mim_s5  0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xmim_s10 mim_s10 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xmim_s20 mim_s20 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.control
ac lin 1 1meg 1meg
let mim_omega = 2 * pi * 1meg
foreach mim_side 5 10 20
  let mim_farad = -imag(i(Vmim_s{$mim_side})) / mim_omega
  echo "cmim_s{$mim_side} = $&mim_farad"
end
.endc
