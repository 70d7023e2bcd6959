* ANT stage with and without N5: dip, CLK to X delays and supply charge on the ant_ao21_2 N-block
* run by make stage (benches/stage.mk), from a folder whose models.spice sets the corner
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include "models.spice"

* drawn sizes
.param stage_l=0.15 p1_w=1.0 p2_w=1.0 p3_w=1.0 n1_w=1.0 n2_w=1.35 n3_w=1.0 n4_w=1.35 n5_w=1.35 block_w=1.0
.param pair_n1_w=0.42 pair_n1_l=0.26 pair_p1_w=0.42 pair_p1_l=0.15
.param pair_n2_w=0.42 pair_n2_l=0.15 pair_p2_w=0.42 pair_p2_l=0.15

* wiring of the ant_gp_2 P_N stage as extracted before N5
.subckt wiring clk a f k x vgnd
cclkx clk x 0.073f
cclka clk a 0.416f
cclkk clk k 0.120f
cxa x a 0.082f
cxk x k 0.184f
caf a f 0.295f
cak a k 0.339f
cfk f k 0.047f
ca a vgnd 1.478f
cf f vgnd 0.384f
ck k vgnd 0.549f
cx x vgnd 0.351f
.ends

* N-block G | (P & C)
.subckt ao21_block a f g p c vgnd
xg a g f vgnd sky130_fd_pr__nfet_01v8_lvt w={block_w} l={stage_l} ad={0.3*block_w} pd={0.6+2*block_w} as={0.155*block_w} ps={0.31+block_w}
xp a p m vgnd sky130_fd_pr__nfet_01v8_lvt w={block_w} l={stage_l} ad={0.3275*block_w} pd={0.655+block_w} as={0.155*block_w} ps={0.31+block_w}
xc m c f vgnd sky130_fd_pr__nfet_01v8_lvt w={block_w} l={stage_l} ad={0.155*block_w} pd={0.31+block_w} as={0.155*block_w} ps={0.31+block_w}
.ends

* devices both stages share
.subckt stage_core clk a f k x vpwr vgnd
xp1 a clk vpwr vpwr sky130_fd_pr__pfet_01v8 w={p1_w} l={stage_l} ad={0.415*p1_w} pd={0.83+2*p1_w} as={0.27*p1_w} ps={0.54+p1_w}
xn1 f clk vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w={n1_w} l={stage_l} ad={0.27*n1_w} pd={0.54+n1_w} as={0.27*n1_w} ps={0.54+n1_w}
xp2 x a vpwr vpwr sky130_fd_pr__pfet_01v8 w={p2_w} l={stage_l} ad={0.415*p2_w} pd={0.83+2*p2_w} as={0.415*p2_w} ps={0.83+2*p2_w}
xp3 k a vpwr vpwr sky130_fd_pr__pfet_01v8 w={p3_w} l={stage_l} ad={0.415*p3_w} pd={0.83+2*p3_w} as={0.27*p3_w} ps={0.54+p3_w}
xn2 k a vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w={n2_w} l={stage_l} ad={0.27*n2_w} pd={0.54+n2_w} as={0.27*n2_w} ps={0.54+n2_w}
xn3 a k f vgnd sky130_fd_pr__nfet_01v8_lvt w={n3_w} l={stage_l} ad={0.3275*n3_w} pd={0.655+n3_w} as={0.27*n3_w} ps={0.54+n3_w}
xw clk a f k x vgnd wiring
.ends

* the paper's stage, N4 from X to K
.subckt paper_stage clk g p c x vpwr vgnd
xcore clk a f k x vpwr vgnd stage_core
xn4 x clk k vgnd sky130_fd_pr__nfet_01v8_lvt w={n4_w} l={stage_l} ad={0.415*n4_w} pd={0.83+2*n4_w} as={0.27*n4_w} ps={0.54+n4_w}
xblock a f g p c vgnd ao21_block
.ends

* ours, X -N4(CLK)- J -N5(CLKD)- K with J uncontacted, and the cell's pair
.subckt switched_stage clk g p c x vpwr vgnd
xcore clk a f k x vpwr vgnd stage_core
xn4 x clk j vgnd sky130_fd_pr__nfet_01v8_lvt w={n4_w} l={stage_l} ad={0.415*n4_w} pd={0.83+2*n4_w} as={0.105*n4_w} ps=0.21
xn5 j clkd k vgnd sky130_fd_pr__nfet_01v8_lvt w={n5_w} l={stage_l} ad={0.105*n5_w} pd=0.21 as={0.27*n5_w} ps={0.54+n5_w}
xblock a f g p c vgnd ao21_block
xd1n mid clk vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w={pair_n1_w} l={pair_n1_l} ad={0.27*pair_n1_w} pd={0.54+pair_n1_w} as={0.27*pair_n1_w} ps={0.54+pair_n1_w}
xd1p mid clk vpwr vpwr sky130_fd_pr__pfet_01v8 w={pair_p1_w} l={pair_p1_l} ad={0.27*pair_p1_w} pd={0.54+pair_p1_w} as={0.27*pair_p1_w} ps={0.54+pair_p1_w}
xd2n clkd mid vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w={pair_n2_w} l={pair_n2_l} ad={0.27*pair_n2_w} pd={0.54+pair_n2_w} as={0.27*pair_n2_w} ps={0.54+pair_n2_w}
xd2p clkd mid vpwr vpwr sky130_fd_pr__pfet_01v8 w={pair_p2_w} l={pair_p2_l} ad={0.27*pair_p2_w} pd={0.54+pair_p2_w} as={0.27*pair_p2_w} ps={0.54+pair_p2_w}
* CLKB and CLKD wiring of the extracted ant_ao21_2
cmid mid vgnd 1.4f
cclkd clkd vgnd 1.15f
.ends

* clock and data
vvgnd vgnd 0 0
vlo lo 0 0
* 53 ps from 20% to 80%, period 2 ns, rising at 1, 3, 5, 7 and 9 ns
vclk clk 0 pulse(0 {supply} 1n 88.5p 88.5p 911.5p 2n)
* off at the first evaluate, passing at the next three, off at the fifth
vdata s 0 pwl(0 0 2.5n 0 2.5885n {supply} 8.5n {supply} 8.5885n 0)

* one supply and one clock ammeter per case
vp_paper_g_05 vpwr_paper_g_05 0 {supply}
vc_paper_g_05 clk clk_paper_g_05 0
xpaper_g_05 clk_paper_g_05 s lo lo paper_g_05_x vpwr_paper_g_05 vgnd paper_stage
cl_paper_g_05 paper_g_05_x vgnd 0.5f
vp_paper_g_12 vpwr_paper_g_12 0 {supply}
vc_paper_g_12 clk clk_paper_g_12 0
xpaper_g_12 clk_paper_g_12 s lo lo paper_g_12_x vpwr_paper_g_12 vgnd paper_stage
cl_paper_g_12 paper_g_12_x vgnd 12f
vp_paper_pc_05 vpwr_paper_pc_05 0 {supply}
vc_paper_pc_05 clk clk_paper_pc_05 0
xpaper_pc_05 clk_paper_pc_05 lo s s paper_pc_05_x vpwr_paper_pc_05 vgnd paper_stage
cl_paper_pc_05 paper_pc_05_x vgnd 0.5f
vp_paper_pc_12 vpwr_paper_pc_12 0 {supply}
vc_paper_pc_12 clk clk_paper_pc_12 0
xpaper_pc_12 clk_paper_pc_12 lo s s paper_pc_12_x vpwr_paper_pc_12 vgnd paper_stage
cl_paper_pc_12 paper_pc_12_x vgnd 12f
vp_switched_g_05 vpwr_switched_g_05 0 {supply}
vc_switched_g_05 clk clk_switched_g_05 0
xswitched_g_05 clk_switched_g_05 s lo lo switched_g_05_x vpwr_switched_g_05 vgnd switched_stage
cl_switched_g_05 switched_g_05_x vgnd 0.5f
vp_switched_g_12 vpwr_switched_g_12 0 {supply}
vc_switched_g_12 clk clk_switched_g_12 0
xswitched_g_12 clk_switched_g_12 s lo lo switched_g_12_x vpwr_switched_g_12 vgnd switched_stage
cl_switched_g_12 switched_g_12_x vgnd 12f
vp_switched_pc_05 vpwr_switched_pc_05 0 {supply}
vc_switched_pc_05 clk clk_switched_pc_05 0
xswitched_pc_05 clk_switched_pc_05 lo s s switched_pc_05_x vpwr_switched_pc_05 vgnd switched_stage
cl_switched_pc_05 switched_pc_05_x vgnd 0.5f
vp_switched_pc_12 vpwr_switched_pc_12 0 {supply}
vc_switched_pc_12 clk clk_switched_pc_12 0
xswitched_pc_12 clk_switched_pc_12 lo s s switched_pc_12_x vpwr_switched_pc_12 vgnd switched_stage
cl_switched_pc_12 switched_pc_12_x vgnd 12f

.csparam vdd={supply}
.option method=gear reltol=1e-4
.tran 5p 10n

.control
set num_threads=1
run
let half = vdd / 2

* rise at 3 ns, held high at 5 ns and 7 ns, fall at 9 ns
* The supply charge spans the held-high cycle from 7 ns to 9 ns. The clock's
* charge is taken over its rising edge only, since it returns on the fall.
echo "case dip_pct rise_ps fall_ps supply_fc clk_fc"
foreach name paper_g_05 paper_g_12 paper_pc_05 paper_pc_12 switched_g_05 switched_g_12 switched_pc_05 switched_pc_12
  unlet m_low m_rise m_fall m_supply m_clk dip rise fall supply clock
  meas tran m_low min v({$name}_x) from=5n to=9n
  meas tran m_rise trig v(clk) val=$&half rise=1 td=2.5n targ v({$name}_x) val=$&half rise=1 td=2.5n
  meas tran m_fall trig v(clk) val=$&half rise=1 td=8.5n targ v({$name}_x) val=$&half fall=1 td=8.5n
  meas tran m_supply integ i(vp_{$name}) from=7n to=9n
  meas tran m_clk integ i(vc_{$name}) from=6.9n to=7.9n
  let dip = floor((vdd - m_low) / vdd * 1000 + 0.5) / 10
  let rise = floor(m_rise * 1e13 + 0.5) / 10
  let fall = floor(m_fall * 1e13 + 0.5) / 10
  let supply = floor(-m_supply * 1e16 + 0.5) / 10
  let clock = floor(m_clk * 1e16 + 0.5) / 10
  echo "case $name $&dip $&rise $&fall $&supply $&clock"
end
quit
.endc
.end
