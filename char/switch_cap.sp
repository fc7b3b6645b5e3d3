* ------------------------------------------------------------------------------
* switch_cap.sp     g5v0d10v5 gate and junction capacitance per um
* ------------------------------------------------------------------------------
* An AC source of 1 V at 1 MHz drives the gate of a closed switch, with
* drain and source held at the middle tap, and the drain of an open one,
* with its source held at the middle tap. The imaginary part of the source
* current over 2 pi f is the capacitance. Run with the on level at the
* corner's VDDA, then at vdda_nom. The input devices of the level shifter,
* nfet_01v8 and pfet_01v8 of 1 um by 0.15 um, are closed by the corner's
* VCCD. Printed, in farad:
*   cgate_<device>_w<width>_g<supply>   gate to channel, overlaps included
*   cjunc_<device>_w<width>_g<supply>   drain junction and overlap of an open switch
*   cgate_<n18|p18>                     gate of a closed 01v8 device at VCCD

Vcap_supply cap_supply 0 {vdda}
Vcap_tap    cap_tap    0 {vrefh / 2}

* closed switches, gate driven
Vcap_gn0p5 cap_gn0p5 cap_supply dc 0 ac 1
Vcap_gn1   cap_gn1   cap_supply dc 0 ac 1
Vcap_gn2   cap_gn2   cap_supply dc 0 ac 1
Vcap_gn4   cap_gn4   cap_supply dc 0 ac 1
Vcap_gp0p5 cap_gp0p5 0 dc 0 ac 1
Vcap_gp1   cap_gp1   0 dc 0 ac 1
Vcap_gp2   cap_gp2   0 dc 0 ac 1
Vcap_gp4   cap_gp4   0 dc 0 ac 1
Xcap_gn0p5 cap_tap cap_gn0p5 cap_tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
Xcap_gn1   cap_tap cap_gn1   cap_tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
Xcap_gn2   cap_tap cap_gn2   cap_tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
Xcap_gn4   cap_tap cap_gn4   cap_tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
Xcap_gp0p5 cap_tap cap_gp0p5 cap_tap cap_supply sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5
Xcap_gp1   cap_tap cap_gp1   cap_tap cap_supply sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
Xcap_gp2   cap_tap cap_gp2   cap_tap cap_supply sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
Xcap_gp4   cap_tap cap_gp4   cap_tap cap_supply sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5

* open switches, drain driven
Vcap_jn0p5 cap_jn0p5 cap_tap dc 0 ac 1
Vcap_jn1   cap_jn1   cap_tap dc 0 ac 1
Vcap_jn2   cap_jn2   cap_tap dc 0 ac 1
Vcap_jn4   cap_jn4   cap_tap dc 0 ac 1
Vcap_jp0p5 cap_jp0p5 cap_tap dc 0 ac 1
Vcap_jp1   cap_jp1   cap_tap dc 0 ac 1
Vcap_jp2   cap_jp2   cap_tap dc 0 ac 1
Vcap_jp4   cap_jp4   cap_tap dc 0 ac 1
Xcap_jn0p5 cap_jn0p5 0 cap_tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
Xcap_jn1   cap_jn1   0 cap_tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
Xcap_jn2   cap_jn2   0 cap_tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
Xcap_jn4   cap_jn4   0 cap_tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
Xcap_jp0p5 cap_jp0p5 cap_supply cap_tap cap_supply sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5
Xcap_jp1   cap_jp1   cap_supply cap_tap cap_supply sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
Xcap_jp2   cap_jp2   cap_supply cap_tap cap_supply sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
Xcap_jp4   cap_jp4   cap_supply cap_tap cap_supply sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5

* closed 01v8 input devices
Vcap_core cap_core 0 {vccd}
Vcap_n18  cap_n18 cap_core dc 0 ac 1
Vcap_p18  cap_p18 0 dc 0 ac 1
Xcap_n18 0 cap_n18 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xcap_p18 cap_core cap_p18 cap_core cap_core sky130_fd_pr__pfet_01v8 w=1 l=0.15

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1meg
foreach device n18 p18
  let gate = -imag(i(Vcap_{$device})) / omega
  echo "cgate_{$device} = $&gate"
end

foreach supply corner nom
  ac lin 1 1meg 1meg
  let omega = 2 * pi * 1meg
  foreach device n p
    foreach width 0p5 1 2 4
      let gate = -imag(i(Vcap_g{$device}{$width})) / omega
      let junction = -imag(i(Vcap_j{$device}{$width})) / omega
      echo "cgate_{$device}_w{$width}_g{$supply} = $&gate"
      echo "cjunc_{$device}_w{$width}_g{$supply} = $&junction"
    end
  end
  alter Vcap_supply dc = $&vdda_nom
end
.endc
