* Review case C3: a held output floats and takes coupled charge (tt, 1.8 V, 25 C)
* P_N evaluates low, CLK falls, and a neighbouring wire rises by 1.8 V
* through 40% of the output net's capacitance (10 fF load, 6.7 fF coupling).
.include build/review/models.spice
.include build/extracted/ocpla__ant_gp_2.spice
.option temp=25

Vpwr vpwr 0 1.8
Vgnd vgnd 0 0
Vclk clk 0 pwl(0 0 1n 0 1.05n 1.8 2n 1.8 2.05n 0)
Va a 0 1.8
Van an 0 0
Vb b 0 0
Vbn bn 0 1.8
Vn n 0 pwl(0 0 3n 0 3.05n 1.8)
Xdut a an b bn clk gn pn vgnd vgnd vpwr vpwr ocpla__ant_gp_2
Cpn pn 0 10f
Ccouple pn n 6.7f
Cgn gn 0 10f

.control
set num_threads=1
tran 5p 20n
meas tran pn_held_v find v(pn) at=2.9n
meas tran pn_after_v find v(pn) at=20n
echo "c3: pn_held_v = $&pn_held_v"
echo "c3: pn_after_v = $&pn_after_v"
.endc
.end
