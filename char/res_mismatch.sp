* ------------------------------------------------------------------------------
* res_mismatch.sp     spread of 1000 equal res_high_po units
* ------------------------------------------------------------------------------
* Run on a mismatch section with one fixed seed. Every unit of unit_w by
* unit_l um is fed 10 uA from ground, so one operating point gives 1000
* resistances. Printed: rmm_<hundreds><tens><ones> in ohm.

.subckt rmm_unit
Iunit 0 top 10u
Xres top 0 0 sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
.ends rmm_unit

.subckt rmm_ten
X0 rmm_unit
X1 rmm_unit
X2 rmm_unit
X3 rmm_unit
X4 rmm_unit
X5 rmm_unit
X6 rmm_unit
X7 rmm_unit
X8 rmm_unit
X9 rmm_unit
.ends rmm_ten

.subckt rmm_hundred
X0 rmm_ten
X1 rmm_ten
X2 rmm_ten
X3 rmm_ten
X4 rmm_ten
X5 rmm_ten
X6 rmm_ten
X7 rmm_ten
X8 rmm_ten
X9 rmm_ten
.ends rmm_hundred

X0 rmm_hundred
X1 rmm_hundred
X2 rmm_hundred
X3 rmm_hundred
X4 rmm_hundred
X5 rmm_hundred
X6 rmm_hundred
X7 rmm_hundred
X8 rmm_hundred
X9 rmm_hundred

.control
op
foreach hundreds 0 1 2 3 4 5 6 7 8 9
  foreach tens 0 1 2 3 4 5 6 7 8 9
    foreach ones 0 1 2 3 4 5 6 7 8 9
      let ohm = v(x{$hundreds}.x{$tens}.x{$ones}.top) / 10u
      echo "rmm_{$hundreds}{$tens}{$ones} = $&ohm"
    end
  end
end
.endc
