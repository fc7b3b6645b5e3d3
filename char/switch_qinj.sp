* ------------------------------------------------------------------------------
* switch_qinj.sp     g5v0d10v5 switch charge injection onto 100 fF
* ------------------------------------------------------------------------------
* Each switch joins a tap source to a 100 fF hold capacitor through a 0 V
* ammeter. Its gate leaves the on level in 1 ns at 5 ns, so the hold node
* steps by the injected charge over 100 fF. Run with the on level at the
* corner's VDDA, then at vdda_nom. Printed, in coulomb for each device,
* width, supply and tap step (0, 5 and 10 tenths of vrefh):
*   qinj_<device>_w<width>_g<supply>_t<step>   C_hold times the step of the hold node
*   qint_<device>_w<width>_g<supply>_t<step>   integral of the ammeter current

.param qi_hold = 100f
.csparam qi_hold = 100f

.subckt qi_n gate tap w=1
Xsw tap gate mid 0 sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
Vamp mid hold 0
Chold hold 0 {qi_hold}
.ends qi_n

.subckt qi_p gate tap body w=1
Xsw tap gate mid body sky130_fd_pr__pfet_g5v0d10v5 w={w} l=0.5
Vamp mid hold 0
Chold hold 0 {qi_hold}
.ends qi_p

* gate drive: on level from qi_supply, edge from qi_edge
Vqi_supply qi_supply 0 {vdda}
Vqi_edge   qi_edge   0 pulse(1 0 5n 1n 1n 100n 200n)
Bqi_gn     qi_gn     0 v = v(qi_supply) * v(qi_edge)
Bqi_gp     qi_gp     0 v = v(qi_supply) * (1 - v(qi_edge))

Vqi_t0  qi_t0  0 0
Vqi_t5  qi_t5  0 {vrefh / 2}
Vqi_t10 qi_t10 0 {vrefh}

Xqi_n0p5_t0  qi_gn qi_t0  qi_n w=0.5
Xqi_n0p5_t5  qi_gn qi_t5  qi_n w=0.5
Xqi_n0p5_t10 qi_gn qi_t10 qi_n w=0.5
Xqi_n1_t0    qi_gn qi_t0  qi_n w=1
Xqi_n1_t5    qi_gn qi_t5  qi_n w=1
Xqi_n1_t10   qi_gn qi_t10 qi_n w=1
Xqi_n2_t0    qi_gn qi_t0  qi_n w=2
Xqi_n2_t5    qi_gn qi_t5  qi_n w=2
Xqi_n2_t10   qi_gn qi_t10 qi_n w=2
Xqi_n4_t0    qi_gn qi_t0  qi_n w=4
Xqi_n4_t5    qi_gn qi_t5  qi_n w=4
Xqi_n4_t10   qi_gn qi_t10 qi_n w=4
Xqi_p0p5_t0  qi_gp qi_t0  qi_supply qi_p w=0.5
Xqi_p0p5_t5  qi_gp qi_t5  qi_supply qi_p w=0.5
Xqi_p0p5_t10 qi_gp qi_t10 qi_supply qi_p w=0.5
Xqi_p1_t0    qi_gp qi_t0  qi_supply qi_p w=1
Xqi_p1_t5    qi_gp qi_t5  qi_supply qi_p w=1
Xqi_p1_t10   qi_gp qi_t10 qi_supply qi_p w=1
Xqi_p2_t0    qi_gp qi_t0  qi_supply qi_p w=2
Xqi_p2_t5    qi_gp qi_t5  qi_supply qi_p w=2
Xqi_p2_t10   qi_gp qi_t10 qi_supply qi_p w=2
Xqi_p4_t0    qi_gp qi_t0  qi_supply qi_p w=4
Xqi_p4_t5    qi_gp qi_t5  qi_supply qi_p w=4
Xqi_p4_t10   qi_gp qi_t10 qi_supply qi_p w=4

.control
foreach supply corner nom
  stop after $&step_limit
  tran 20p 20n 0 20p
  let last = length(time) - 1
  foreach device n p
    foreach width 0p5 1 2 4
      foreach tap 0 5 10
        let node = v(xqi_{$device}{$width}_t{$tap}.hold)
        let charge = qi_hold * (node[last] - node[0])
        let integral = integ(i(v.xqi_{$device}{$width}_t{$tap}.vamp))
        let total = integral[last]
        echo "qinj_{$device}_w{$width}_g{$supply}_t{$tap} = $&charge"
        echo "qint_{$device}_w{$width}_g{$supply}_t{$tap} = $&total"
      end
    end
  end
  alter Vqi_supply dc = $&vdda_nom
end
.endc
