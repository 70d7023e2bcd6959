* Review case C1: an operand falls while CLK is high (tt, 1.8 V, 25 C)
* A0 = 1, B0 = 0 are taken at the rising edge, so P_N must stay low.  At
* 0.9 ns into the high phase A falls and A_N rises; A_N & B_N now passes.
.include build/review/models.spice
.include build/extracted/ocpla__ant_gp_2.spice
.option temp=25

Vpwr vpwr 0 1.8
Vgnd vgnd 0 0
Vclk clk 0 pwl(0 0 1n 0 1.05n 1.8 3n 1.8 3.05n 0)
Va a 0 pwl(0 1.8 1.9n 1.8 1.95n 0)
Van an 0 pwl(0 0 1.9n 0 1.95n 1.8)
Vb b 0 0
Vbn bn 0 1.8
Xdut a an b bn clk gn pn vgnd vgnd vpwr vpwr ocpla__ant_gp_2
Cpn pn 0 10f
Cgn gn 0 10f

.control
set num_threads=1
tran 5p 3n
meas tran pn_before_v find v(pn) at=1.85n
meas tran pn_after_v find v(pn) at=2.95n
echo "c1: pn_before_v = $&pn_before_v"
echo "c1: pn_after_v = $&pn_after_v"
.endc
.end
