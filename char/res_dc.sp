* ------------------------------------------------------------------------------
* res_dc.sp     res_high_po resistance at three lengths per width
* ------------------------------------------------------------------------------
* Each unit is fed 10 uA from ground, so its voltage over 10 uA is its
* resistance. Printed: rdc_<width>_<length> in ohm.

.subckt rdc_unit top l=1 w=1
Iunit 0 top 10u
Xres top 0 0 sky130_fd_pr__res_high_po w={w} l={l}
.ends rdc_unit

Xrdc_0p35_1 rdc_0p35_1 rdc_unit w=0.35 l=1
Xrdc_0p35_2 rdc_0p35_2 rdc_unit w=0.35 l=2
Xrdc_0p35_4 rdc_0p35_4 rdc_unit w=0.35 l=4
Xrdc_0p69_1 rdc_0p69_1 rdc_unit w=0.69 l=1
Xrdc_0p69_2 rdc_0p69_2 rdc_unit w=0.69 l=2
Xrdc_0p69_4 rdc_0p69_4 rdc_unit w=0.69 l=4
Xrdc_1p41_1 rdc_1p41_1 rdc_unit w=1.41 l=1
Xrdc_1p41_2 rdc_1p41_2 rdc_unit w=1.41 l=2
Xrdc_1p41_4 rdc_1p41_4 rdc_unit w=1.41 l=4
Xrdc_2p85_1 rdc_2p85_1 rdc_unit w=2.85 l=1
Xrdc_2p85_2 rdc_2p85_2 rdc_unit w=2.85 l=2
Xrdc_2p85_4 rdc_2p85_4 rdc_unit w=2.85 l=4
Xrdc_5p73_1 rdc_5p73_1 rdc_unit w=5.73 l=1
Xrdc_5p73_2 rdc_5p73_2 rdc_unit w=5.73 l=2
Xrdc_5p73_4 rdc_5p73_4 rdc_unit w=5.73 l=4

.control
op
foreach width 0p35 0p69 1p41 2p85 5p73
  foreach length 1 2 4
    let ohm = v(rdc_{$width}_{$length}) / 10u
    echo "rdc_{$width}_{$length} = $&ohm"
  end
end
.endc
