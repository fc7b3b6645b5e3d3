* ------------------------------------------------------------------------------
* drive.sp     level-shifter and inverter drive currents
* ------------------------------------------------------------------------------
* Saturation currents of 1 um wide devices at both temperature ends and at
* both ends of VCCD and VDDA:
*   ng5  nfet_g5v0d10v5 0.5 um, Vgs = VCCD, Vds = VDDA   level-shifter pull-down
*   pg5  pfet_g5v0d10v5 0.5 um, Vsg = Vsd = VDDA          level-shifter pull-up
*   nl5  nfet_g5v0d10v5 0.5 um, Vgs = Vds = VDDA          VDDA logic
*   n18  nfet_01v8 0.15 um, Vgs = Vds = VCCD               input inverter
*   p18  pfet_01v8 0.15 um, Vsg = Vsd = VCCD               input inverter
* Printed: idrive_<device>_t<temp>_c<vccd>_a<vdda> in ampere per um, each
* end numbered 0 for low and 1 for high. Runs last, because it sets the
* temperature back to the corner's own only at its end.

Vdrv_vccd drv_vccd 0 {vccd_low}
Vdrv_vdda drv_vdda 0 {vdda_low}
Vdrv_ng5  drv_ng5  0 0
Vdrv_pg5  drv_pg5  0 0
Vdrv_nl5  drv_nl5  0 0
Vdrv_n18  drv_n18  0 0
Vdrv_p18  drv_p18  0 0

Xdrv_ng5 drv_dng5 drv_vccd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
Bdrv_dng5 drv_dng5 drv_ng5 v = v(drv_vdda)
Xdrv_pg5 drv_dpg5 0 drv_vdda drv_vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
Bdrv_dpg5 drv_dpg5 drv_pg5 v = 0
Xdrv_nl5 drv_dnl5 drv_vdda 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
Bdrv_dnl5 drv_dnl5 drv_nl5 v = v(drv_vdda)
Xdrv_n18 drv_dn18 drv_vccd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Bdrv_dn18 drv_dn18 drv_n18 v = v(drv_vccd)
Xdrv_p18 drv_dp18 0 drv_vccd drv_vccd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Bdrv_dp18 drv_dp18 drv_p18 v = 0

.control
foreach drv_t 0 1
  if $drv_t = 0
    option temp = $&temp_low
  else
    option temp = $&temp_high
  end
  foreach drv_c 0 1
    if $drv_c = 0
      alter Vdrv_vccd dc = $&vccd_low
    else
      alter Vdrv_vccd dc = $&vccd_high
    end
    foreach drv_a 0 1
      if $drv_a = 0
        alter Vdrv_vdda dc = $&vdda_low
      else
        alter Vdrv_vdda dc = $&vdda_high
      end
      op
      let ng5 = -i(Vdrv_ng5)
      let pg5 = i(Vdrv_pg5)
      let nl5 = -i(Vdrv_nl5)
      let n18 = -i(Vdrv_n18)
      let p18 = i(Vdrv_p18)
      foreach device ng5 pg5 nl5 n18 p18
        let value = $device
        echo "idrive_{$device}_t{$drv_t}_c{$drv_c}_a{$drv_a} = $&value"
      end
    end
  end
end
option temp = $&temp_corner
.endc
