* fa_2 sizing: worst COUT rise and fall at 53 ps input slew into 10 fF, tt, schematic widths swept; the last row is the one drawn
* ngspice -b benches/fa_2_sizing.sp (from the repository root; PDK_ROOT in the environment)
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice"
.temp 25

* carry gate on its own strip (wnc, wpc); sum gate and both inverters on the other (wn, wp)
.param wn=0.84 wp=1.0 wnc=0.65 wpc=1.6
.subckt adder a b cin cout sum vgnd vpwr
xnc0 x a vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w={wnc} l=0.15
xnc1 x b vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w={wnc} l=0.15
xnc2 con cin x vgnd sky130_fd_pr__nfet_01v8_lvt w={wnc} l=0.15
xnc3 con b m vgnd sky130_fd_pr__nfet_01v8_lvt w={wnc} l=0.15
xnc4 m a vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w={wnc} l=0.15
xpc0 xp a vpwr vpwr sky130_fd_pr__pfet_01v8 w={wpc} l=0.15
xpc1 xp b vpwr vpwr sky130_fd_pr__pfet_01v8 w={wpc} l=0.15
xpc2 con cin xp vpwr sky130_fd_pr__pfet_01v8 w={wpc} l=0.15
xpc3 con b mp vpwr sky130_fd_pr__pfet_01v8 w={wpc} l=0.15
xpc4 mp a vpwr vpwr sky130_fd_pr__pfet_01v8 w={wpc} l=0.15
xns0 z a vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
xns1 z b vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
xns2 z cin vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
xns3 sn con z vgnd sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
xns4 sn cin p vgnd sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
xns5 p b q vgnd sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
xns6 q a vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
xps0 zp a vpwr vpwr sky130_fd_pr__pfet_01v8 w={wp} l=0.15
xps1 zp b vpwr vpwr sky130_fd_pr__pfet_01v8 w={wp} l=0.15
xps2 zp cin vpwr vpwr sky130_fd_pr__pfet_01v8 w={wp} l=0.15
xps3 sn con zp vpwr sky130_fd_pr__pfet_01v8 w={wp} l=0.15
xps4 sn cin pp vpwr sky130_fd_pr__pfet_01v8 w={wp} l=0.15
xps5 pp b qp vpwr sky130_fd_pr__pfet_01v8 w={wp} l=0.15
xps6 qp a vpwr vpwr sky130_fd_pr__pfet_01v8 w={wp} l=0.15
xno0 sum sn vgnd vgnd sky130_fd_pr__nfet_01v8_lvt m=2 w={wn} l=0.15
xpo0 sum sn vpwr vpwr sky130_fd_pr__pfet_01v8 m=2 w={wp} l=0.15
xno1 cout con vgnd vgnd sky130_fd_pr__nfet_01v8_lvt m=2 w={wn} l=0.15
xpo1 cout con vpwr vpwr sky130_fd_pr__pfet_01v8 m=2 w={wp} l=0.15
.ends

vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
vhi hi 0 1.8
vlo lo 0 0
* 53 ps from 20% to 80%
vin in 0 pwl(0 0 1n 0 1.0885n 1.8 3n 1.8 3.0885n 0)

* each input moving COUT, with the other two unequal both ways
x1 in hi lo cout1 sum1 vgnd vpwr adder
x2 in lo hi cout2 sum2 vgnd vpwr adder
x3 hi in lo cout3 sum3 vgnd vpwr adder
x4 lo in hi cout4 sum4 vgnd vpwr adder
x5 hi lo in cout5 sum5 vgnd vpwr adder
x6 lo hi in cout6 sum6 vgnd vpwr adder
c1 cout1 0 10f
c2 cout2 0 10f
c3 cout3 0 10f
c4 cout4 0 10f
c5 cout5 0 10f
c6 cout6 0 10f
.option method=gear reltol=1e-4
.tran 1p 5n

.control
set num_threads=1
echo "wn wp wnc wpc cout_rise_ps cout_fall_ps"
compose wns values 0.65 0.84 0.84 0.84 0.84 0.84
compose wps values 1.0 1.2 1.0 1.0 1.2 1.0
compose wncs values 0.65 0.84 0.65 0.65 0.65 0.65
compose wpcs values 1.0 1.2 2.0 1.8 1.8 1.6
let i = 0
while i < length(wns)
  let wnv = wns[i]
  alterparam wn = $&wnv
  let wpv = wps[i]
  alterparam wp = $&wpv
  let wncv = wncs[i]
  alterparam wnc = $&wncv
  let wpcv = wpcs[i]
  alterparam wpc = $&wpcv
  reset
  run
  let rise = 0
  let fall = 0
  let k = 1
  while k <= 6
    meas tran r trig v(in) val=0.9 rise=1 targ v(cout$&k) val=0.9 rise=1
    meas tran f trig v(in) val=0.9 fall=1 targ v(cout$&k) val=0.9 fall=1
    if r > rise
      let rise = r
    end
    if f > fall
      let fall = f
    end
    let k = k + 1
  end
  let rp = rise * 1e12
  let fp = fall * 1e12
  echo "$&wnv $&wpv $&wncv $&wpcv $&rp $&fp"
  let i = i + 1
end
quit
.endc
.end
