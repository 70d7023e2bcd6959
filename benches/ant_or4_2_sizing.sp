* ant_or4_2 sizing: P1, P2 and N-block widths against the delays and the locked rows
* run by make or-sizing (benches/stage.mk) from a folder whose models.spice sets the corner,
* read by benches/or_sizing.tcl
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include "models.spice"

* drawn widths of P1, P2 and the N block; the pair and N4, N5, N2 stay as drawn
.param p1=1.0 p2=1.0 nb=0.6

* wiring of the extracted cell; rails are lumped to ground, the inputs keep
* their coupling to the stage and the pair
.subckt wiring clk clkb clkd d0 d1 d2 d3 a f k j x vgnd
cclka clk a 0.232f
cclkf clk f 0.011f
cclkj clk j 0.005f
cclkk clk k 0.182f
cclkx clk x 0.059f
cclkd clk clkd 0.125f
cclkb clk clkb 0.302f
cbd clkb clkd 0.093f
cba clkb a 0.126f
cbf clkb f 0.006f
cbk clkb k 0.104f
cda clkd a 0.167f
cdk clkd k 0.047f
cdx clkd x 0.049f
caf a f 0.443f
cak a k 0.213f
cxa x a 0.053f
cfk f k 0.040f
cjk j k 0.010f
cxj x j 0.010f
cxk x k 0.048f
c0a d0 a 0.031f
c1a d1 a 0.040f
c2a d2 a 0.026f
c3a d3 a 0.032f
c0f d0 f 0.012f
c1f d1 f 0.009f
c2f d2 f 0.014f
c3f d3 f 0.010f
c1k d1 k 0.004f
c2k d2 k 0.017f
c3k d3 k 0.078f
c3b d3 clkb 0.045f
c3d d3 clkd 0.004f
ca a vgnd 1.672f
cf f vgnd 0.403f
ck k vgnd 0.541f
cj j vgnd 0.012f
cx x vgnd 0.381f
cb clkb vgnd 0.421f
cd clkd vgnd 0.333f
.ends

* the schematic's devices with the extracted diffusion, scaled with width;
* D0 to D3 are the pins A to D
.subckt or4 clk d0 d1 d2 d3 x vpwr vgnd p1=1 p2=1 nb=1
xp1 a clk vpwr vpwr sky130_fd_pr__pfet_01v8 w={p1} l=0.15 ad={0.265*p1} pd={0.53+2*p1} as={0.14*p1} ps={0.28+p1}
xn1 f clk vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.14 pd=1.28 as=0.42475 ps=2.07
xp2 x a vpwr vpwr sky130_fd_pr__pfet_01v8 w={p2} l=0.15 ad={0.265*p2} pd={0.53+2*p2} as={0.265*p2} ps={0.53+2*p2}
xp3 k a vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.265 pd=2.53 as=0.14 ps=1.28
xn2 k a vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.182 pd=1.58 as=0.42475 ps=2.07
xn4 x clk j vgnd sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.3445 pd=3.13 as=0.1755 ps=1.57
xn5 j clkd k vgnd sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.1755 pd=1.57 as=0.182 ps=1.58
xn3 a k f vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.1475 pd=1.325 as=0.14 ps=1.28
xna f d0 a vgnd sky130_fd_pr__nfet_01v8_lvt w={nb} l=0.15 ad={0.155*nb} pd={0.31+nb} as={0.28*nb} ps={0.56+2*nb}
xnb a d1 f vgnd sky130_fd_pr__nfet_01v8_lvt w={nb} l=0.15 ad={0.155*nb} pd={0.31+nb} as={0.155*nb} ps={0.31+nb}
xnc f d2 a vgnd sky130_fd_pr__nfet_01v8_lvt w={nb} l=0.15 ad={0.155*nb} pd={0.31+nb} as={0.155*nb} ps={0.31+nb}
xnd a d3 f vgnd sky130_fd_pr__nfet_01v8_lvt w={nb} l=0.15 ad={0.24583*nb} pd={0.725+nb} as={0.155*nb} ps={0.31+nb}
xpd1 clkb clk vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1113 pd=1.37 as=0.0588 ps=0.7
xnd1 clkb clk vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.22 ad=0.1113 pd=1.37 as=0.0588 ps=0.7
xpd2 clkd clkb vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1113 pd=1.37 as=0.0588 ps=0.7
xnd2 clkd clkb vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1113 pd=1.37 as=0.0588 ps=0.7
xw clk clkb clkd d0 d1 d2 d3 a f k j x vgnd wiring
.ends

vvpwr vpwr 0 {supply}

* Each run type (1 fast, 2 hold, 3 glitch) has its own sources and copies,
* so that a run steps only the copies it reads.
.param run=1 height=0.5

.if (run == 1)
* CLK rising at 1, 3, 5, 7 and 9 ns, 53 ps from 20% to 80%, and 10 ps for
* the dip and the sharing
vclk clk 0 pulse(0 {supply} 1n 88.3p 88.3p 911.7p 2n)
vsharp sharp 0 pulse(0 {supply} 1n 16.7p 16.7p 983.3p 2n)
* pin A off at the first evaluate, passing at the next three, off at the fifth
vs s 0 pwl(0 0 2.5n 0 2.5883n {supply} 8.5n {supply} 8.5883n 0)
* every pin high from the second evaluate, through the precharge after it
vall all 0 pwl(0 0 2.5n 0 2.5883n {supply})
* pin A raised and dropped in the precharge after the second evaluate,
* 10 ps edges; no evaluate passes
vkick kick 0 pwl(0 0 4.25n 0 4.2667n {supply} 4.5n {supply} 4.5167n 0)

* delays into 10 fF
xdl clk s 0 0 0 dl vpwr 0 or4 p1={p1} p2={p2} nb={nb}
cdl dl 0 10f
* held-high dip at 0.5 fF
xdp sharp s 0 0 0 dp vpwr 0 or4 p1={p1} p2={p2} nb={nb}
cdp dp 0 0.5f
* precharge recovery of node A after every pin passed
xrc clk all all all all rc vpwr 0 or4 p1={p1} p2={p2} nb={nb}
crc rc 0 10f
* charge sharing onto a held-low output, CLK at 10 ps as in the share bench
xsh sharp kick 0 0 0 sh vpwr 0 or4 p1={p1} p2={p2} nb={nb}
csh sh 0 10f

.elseif (run == 2)
* CLK rising at 1 ns, then low from 2 ns or high to the end
vlow lowclk 0 pwl(0 0 1n 0 1.05n {supply} 2n {supply} 2.05n 0)
vhigh highclk 0 pwl(0 0 1n 0 1.05n {supply})
* output held low, then held high, through 100 ns of CLK low
xhl lowclk 0 0 0 0 hl vpwr 0 or4 p1={p1} p2={p2} nb={nb}
chl hl 0 10f
xhh lowclk vpwr 0 0 0 hh vpwr 0 or4 p1={p1} p2={p2} nb={nb}
chh hh 0 10f
* N block off through 100 ns of CLK high
xhe highclk 0 0 0 0 he vpwr 0 or4 p1={p1} p2={p2} nb={nb}
che he 0 10f

.else
* CLK (50 ps ramps) rising at 0.5 and 2.5 ns, falling at 1.5 and 3.5 ns;
* pin A pulses to height times the supply, 100 ps wide at half height with
* 50 ps ramps, in the middle of the second evaluate
vgclk gclk 0 pwl(0 0 0.475n 0 0.525n {supply} 1.475n {supply} 1.525n 0
+ 2.475n 0 2.525n {supply} 3.475n {supply} 3.525n 0)
vpulse pulse 0 pwl(0 0 2.925n 0 2.975n {height * supply} 3.025n {height * supply} 3.075n 0)
xgl gclk pulse 0 0 0 gl vpwr 0 or4 p1={p1} p2={p2} nb={nb}
cgl gl 0 10f
.endif

.csparam p1_drawn={p1} p2_drawn={p2} nb_drawn={nb}
.csparam vdd={supply} celsius_c={celsius}
.option method=gear reltol=1e-4

.control
set num_threads=1
let half = vdd / 2
let high = 0.9 * vdd
let low = 0.1 * vdd
echo "vdd = $&vdd"
echo "@corner $&celsius_c"

* sizes and figures live in vectors made before the first run, since
* destroying a run's plot would take vectors made after it along
let drawn = vector(3)
let drawn[0] = p1_drawn
let drawn[1] = p2_drawn
let drawn[2] = nb_drawn
let t = vector(10)
let lower = 0
let upper = 1
let step = 0

compose p1s values 0.42 0.6 0.8 1.0
compose p2s values 1.0 1.2 1.4 1.6 1.8
compose nbs values 0.42 0.6 0.8 1.0 1.35
let sizes = length(p1s) * length(p2s) * length(nbs)
let rows = sizes + 1
let row = 0
while row < rows
  if row < sizes
    set kind = sweep
    let w1 = p1s[floor(row / (length(p2s) * length(nbs)))]
    let w2 = p2s[floor(row / length(nbs)) - floor(row / (length(p2s) * length(nbs))) * length(p2s)]
    let wb = nbs[row - floor(row / length(nbs)) * length(nbs)]
  else
    set kind = drawn
    let w1 = drawn[0]
    let w2 = drawn[1]
    let wb = drawn[2]
  end
  alterparam p1 = $&w1
  alterparam p2 = $&w2
  alterparam nb = $&wb
  * a measure that finds no crossing leaves its figure at 1e30, never
  let t = 0 * vector(10) + 1e30

  * fast run
  alterparam run = 1
  reset
  tran 10p 10n 0 2p
  meas tran m_rise trig v(clk) val=$&half rise=1 td=2.5n targ v(dl) val=$&half rise=1 td=2.5n
  meas tran m_fall trig v(clk) val=$&half rise=1 td=8.5n targ v(dl) val=$&half fall=1 td=8.5n
  meas tran m_rise90 trig v(clk) val=$&half rise=1 td=2.5n targ v(dl) val=$&high rise=1 td=2.5n
  meas tran m_fall10 trig v(clk) val=$&half rise=1 td=8.5n targ v(dl) val=$&low fall=1 td=8.5n
  meas tran m_dip min v(dp) from=5n to=9n
  meas tran m_recover trig v(clk) val=$&half fall=1 td=3.5n targ v(xrc.a) val=$&high rise=1 td=3.5n
  meas tran m_share max v(sh) from=4.25n to=6n
  let t[0] = m_rise * 1e12
  let t[1] = m_fall * 1e12
  let t[2] = m_rise90 * 1e12
  let t[9] = m_fall10 * 1e12
  if t[9] > t[2]
    let t[2] = t[9]
  end
  let t[5] = m_recover * 1e12
  let t[6] = m_share / vdd * 100
  let t[7] = (vdd - m_dip) / vdd * 100
  destroy all

  * hold run: drift from the end of a 1 ns phase to the end of the 100 ns one
  alterparam run = 2
  reset
  tran 50p 102n 0 50p
  meas tran m_hl_from find v(hl) at=3n
  meas tran m_hl_to find v(hl) at=102n
  meas tran m_hh_from find v(hh) at=3n
  meas tran m_hh_to find v(hh) at=102n
  meas tran m_he_from find v(he) at=2n
  meas tran m_he_to find v(he) at=101n
  let t[3] = abs(m_hl_to - m_hl_from) / vdd * 100
  if abs(m_hh_to - m_hh_from) / vdd * 100 > t[3]
    let t[3] = abs(m_hh_to - m_hh_from) / vdd * 100
  end
  let t[4] = abs(m_he_to - m_he_from) / vdd * 100
  destroy all

  * glitch runs: bisect the height that leaves the output below 10% of the
  * supply from the glitch to the end of the CLK fall
  alterparam run = 3
  let lower = 0
  let upper = 1
  let step = 0
  while step < 7
    let middle = (lower + upper) / 2
    alterparam height = $&middle
    reset
    tran 5p 3.6n 0 5p
    meas tran m_glitch max v(gl) from=2.925n to=3.525n
    if m_glitch < low
      let lower = middle
    else
      let upper = middle
    end
    destroy all
    let step = step + 1
  end
  let t[8] = lower * 100

  * @size kind p1 p2 nb rise_ps fall_ps settle_ps low_drift_pct high_drift_pct recover_ps share_pct dip_pct glitch_pct
  let t0 = t[0]
  let t1 = t[1]
  let t2 = t[2]
  let t3 = t[3]
  let t4 = t[4]
  let t5 = t[5]
  let t6 = t[6]
  let t7 = t[7]
  let t8 = t[8]
  echo "@size $kind $&w1 $&w2 $&wb $&t0 $&t1 $&t2 $&t3 $&t4 $&t5 $&t6 $&t7 $&t8"
  let row = row + 1
end
echo "@end"
quit
.endc
.end
