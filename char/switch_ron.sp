* ------------------------------------------------------------------------------
* switch_ron.sp     g5v0d10v5 switch on-resistance against tap voltage
* ------------------------------------------------------------------------------
* Each switch has a twin. The switch sits between the tap node and a source
* 1 mV above it, its twin between the tap node and a source at 0 V. The
* on-resistance is 1 mV over the difference of their currents, which takes
* out the drain leakage that swamps an off PMOS. The tap is swept from 0 V to
* vrefh, first with the gates at the corner's VDDA, then at vdda_nom.
* Printed: ron_<device>_w<width>_g<supply>_t<step> in ohm, step k at k tenths
* of vrefh, and ronslope_n_w1_gcorner_t5, the slope of a sweep of the 1 mV
* source of the 1 um NMOS around the middle tap.

.subckt ron_n tap gate w=1
Vstep top tap 1m
Vzero bot tap 0
Xon  top gate tap 0 sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
Xtwin bot gate tap 0 sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
.ends ron_n

.subckt ron_p tap body w=1
Vstep top tap 1m
Vzero bot tap 0
Xon  top 0 tap body sky130_fd_pr__pfet_g5v0d10v5 w={w} l=0.5
Xtwin bot 0 tap body sky130_fd_pr__pfet_g5v0d10v5 w={w} l=0.5
.ends ron_p

Vron_tap ron_tap 0 0
Vron_gn  ron_gn  0 {vdda}
Vron_bp  ron_bp  0 {vdda}

Xron_n0p5 ron_tap ron_gn ron_n w=0.5
Xron_n1   ron_tap ron_gn ron_n w=1
Xron_n2   ron_tap ron_gn ron_n w=2
Xron_n4   ron_tap ron_gn ron_n w=4
Xron_p0p5 ron_tap ron_bp ron_p w=0.5
Xron_p1   ron_tap ron_bp ron_p w=1
Xron_p2   ron_tap ron_bp ron_p w=2
Xron_p4   ron_tap ron_bp ron_p w=4

.control
* slope at the middle tap and the corner's supply
let ron_half = vrefh / 2
alter Vron_tap dc = $&ron_half
dc v.xron_n1.vstep -2m 2m 1m
let current = i(v.xron_n1.vstep)
let slope = -4m / (current[4] - current[0])
echo "ronslope_n_w1_gcorner_t5 = $&slope"
alter v.xron_n1.vstep dc = 1m
alter Vron_tap dc = 0

* tap sweeps, the step set in each plot
foreach supply corner nom
  let ron_step = vrefh / 10
  dc Vron_tap 0 $&vrefh $&ron_step
  foreach device n p
    foreach width 0p5 1 2 4
      let ohm = -1m / (i(v.xron_{$device}{$width}.vstep) - i(v.xron_{$device}{$width}.vzero))
      let step = 0
      while step < length(ohm)
        let value = ohm[step]
        echo "ron_{$device}_w{$width}_g{$supply}_t{$&step} = $&value"
        let step = step + 1
      end
    end
  end
  alter Vron_gn dc = $&vdda_nom
  alter Vron_bp dc = $&vdda_nom
end
.endc
