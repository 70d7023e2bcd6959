* ANT stage sizing: the delay pair by its dip, then N4, N5, N2 and P2 into 12 fF
* run by make sizing (benches/stage.mk) from a folder whose models.spice sets the corner,
* read by benches/sizing.tcl
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include "models.spice"

* drawn sizes: first nfet of the pair (length), N4 N5 N2 (width), P2 (width)
.param ao_l=0.26 gp_l=0.15 xo_l=0.24 or_l=0.22
.param ao_wn=1.35 gp_wn=1.35 xo_wn=1.35 or_wn=1.3
.param ao_wp=1.0 gp_wp=1.2 xo_wp=1.0 or_wp=1.0

* wiring of the ant_gp_2 P_N stage as extracted before N5, the largest of the
* two-input cells, which ant_ao21_2 and ant_xor2_2 take too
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

* wiring of the extracted ant_or4_2 stage and its CLKD; rails, inputs and
* CLKB are lumped to ground
.subckt or_wiring clk clkd a f k j x vgnd
cclka clk a 0.232f
cclkf clk f 0.011f
cclkj clk j 0.005f
cclkk clk k 0.182f
cclkx clk x 0.059f
cclkd clk clkd 0.125f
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
ca a vgnd 1.927f
cf f vgnd 0.455f
ck k vgnd 0.744f
cj j vgnd 0.012f
cx x vgnd 0.381f
cd clkd vgnd 0.430f
.ends

* X -N4(CLK)- J -N5(CLKD)- K, J uncontacted between N4 and N5; each cell
* adds its own wiring
.subckt stage clk clkd a f k j x vpwr vgnd wn=1 wp=1
xp1 a clk vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.415 pd=2.83 as=0.27 ps=1.54
xn1 f clk vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.27 pd=1.54 as=0.27 ps=1.54
xp2 x a vpwr vpwr sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.415*wp} pd={0.83+2*wp} as={0.415*wp} ps={0.83+2*wp}
xp3 k a vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.415 pd=2.83 as=0.27 ps=1.54
xn2 k a vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.27*wn} pd={0.54+wn} as={0.27*wn} ps={0.54+wn}
xn4 x clk j vgnd sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.415*wn} pd={0.83+2*wn} as={0.105*wn} ps=0.21
xn5 j clkd k vgnd sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.105*wn} pd=0.21 as={0.27*wn} ps={0.54+wn}
xn3 a k f vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.3275 pd=1.655 as=0.27 ps=1.54
.ends

* ant_or4_2's own stage, diffusion as extracted; N4, N5, N2 and P2 scale
* with width.  N2's half of the ground diffusion it shares with N1 scales
* with N2 alone.
.subckt or_stage clk clkd a f k j x vpwr vgnd wn=1 wp=1
xp1 a clk vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.265 pd=2.53 as=0.14 ps=1.28
xn1 f clk vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.14 pd=1.28 as=0.42475 ps=2.07
xp2 x a vpwr vpwr sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.265*wp} pd={0.53+2*wp} as={0.265*wp} ps={0.53+2*wp}
xp3 k a vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.265 pd=2.53 as=0.14 ps=1.28
xn2 k a vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.14*wn} pd={0.28+wn} as={0.32673*wn} ps={0.77+wn}
xn4 x clk j vgnd sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.265*wn} pd={0.53+2*wn} as={0.135*wn} ps={0.27+wn}
xn5 j clkd k vgnd sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.135*wn} pd={0.27+wn} as={0.14*wn} ps={0.28+wn}
xn3 a k f vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.1475 pd=1.325 as=0.14 ps=1.28
.ends

* CLK to CLKD, two inverters; only the first nfet is long
.subckt pair clk clkd vpwr vgnd l=0.15
xn1 mid clk vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l={l} ad=0.113 pd=0.96 as=0.113 ps=0.96
xp1 mid clk vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 pd=0.96 as=0.113 ps=0.96
xn2 clkd mid vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 pd=0.96 as=0.113 ps=0.96
xp2 clkd mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 pd=0.96 as=0.113 ps=0.96
* CLKB and CLKD wiring of the extracted cells
cmid mid vgnd 1.4f
.ends

* slowest passing N blocks, s high passes and sn is its complement

* ant_ao21_2: P and C in series, G off
.subckt ao clk s sn x vpwr vgnd l=0.15 wn=1 wp=1
xd clk clkd vpwr vgnd pair l={l}
cclkd clkd vgnd 1.15f
xs clk clkd a f k j x vpwr vgnd stage wn={wn} wp={wp}
xw clk a f k x vgnd wiring
xg a vgnd f vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.3 pd=2.6 as=0.155 ps=1.31
xp a s m vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.3275 pd=1.655 as=0.155 ps=1.31
xc m s f vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.155 pd=1.31 as=0.155 ps=1.31
.ends

* ant_gp_2: P_N through A and B in series (x), G_N through B_N (y), one pair for both
.subckt gp clk s sn x y vpwr vgnd l=0.15 wn=1 wp=1
xd clk clkd vpwr vgnd pair l={l}
cclkd clkd vgnd 1.9f
xs clk clkd a f k j x vpwr vgnd stage wn={wn} wp={wp}
xw clk a f k x vgnd wiring
xa a vpwr m1 vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.3275 pd=1.655 as=0.155 ps=1.31
xb m1 s f vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.155 pd=1.31 as=0.155 ps=1.31
xbn f sn m2 vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.155 pd=1.31 as=0.155 ps=1.31
xan m2 vgnd a vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.155 pd=1.31 as=0.3 ps=2.6
xt clk clkd ga gf gk gj y vpwr vgnd stage wn={wn} wp={wp}
xwt clk ga gf gk y vgnd wiring
xgan ga vgnd gf vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.3275 pd=1.655 as=0.155 ps=1.31
xgbn ga sn gf vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.3 pd=2.6 as=0.155 ps=1.31
.ends

* ant_xor2_2: A and B_N in series
.subckt xo clk s sn x vpwr vgnd l=0.15 wn=1 wp=1
xd clk clkd vpwr vgnd pair l={l}
cclkd clkd vgnd 1.15f
xs clk clkd a f k j x vpwr vgnd stage wn={wn} wp={wp}
xw clk a f k x vgnd wiring
xa a vpwr m1 vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.3275 pd=1.655 as=0.155 ps=1.31
xbn m1 s f vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.155 pd=1.31 as=0.155 ps=1.31
xb f sn m2 vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.155 pd=1.31 as=0.155 ps=1.31
xan m2 vgnd a vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.155 pd=1.31 as=0.3 ps=2.6
.ends

* ant_or4_2: one input of four passing, the other three off, so node A
* carries four drains and only one of them pulls it down
.subckt or clk s sn x vpwr vgnd l=0.15 wn=1 wp=1
xd clk clkd vpwr vgnd pair l={l}
xs clk clkd a f k j x vpwr vgnd or_stage wn={wn} wp={wp}
xw clk clkd a f k j x vgnd or_wiring
xna f s a vgnd sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.093 pd=0.91 as=0.168 ps=1.76
xnb a vgnd f vgnd sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.093 pd=0.91 as=0.093 ps=0.91
xnc f vgnd a vgnd sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.093 pd=0.91 as=0.093 ps=0.91
xnd a vgnd f vgnd sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.1475 pd=1.325 as=0.093 ps=0.91
.ends

* supplies
vvpwr vpwr 0 {supply}
vvgnd vgnd 0 0

* CLK rising at 1, 3, 5, 7 and 9 ns: 53 ps from 20% to 80% for the delays,
* 10 ps (the smallest slew of the Liberty tables) for the dips.  The delay
* copies' clock stops in the mismatch runs, which only read the dips.
.param delays=1
vclk clk 0 pulse(0 {delays * supply} 1n 88.3p 88.3p 911.7p 2n)
vsharp sharp 0 pulse(0 {supply} 1n 16.7p 16.7p 983.3p 2n)

* data: off at the first evaluate, passing at the next three, off at the fifth
vs s 0 pwl(0 0 2.5n 0 2.5883n {supply} 8.5n {supply} 8.5883n 0)
vsn sn 0 pwl(0 {supply} 2.5n {supply} 2.5883n 0 8.5n 0 8.5883n {supply})

* dips at 0.5 fF on the sharp clock
xao0 sharp s sn ao0 vpwr vgnd ao l={ao_l} wn={ao_wn} wp={ao_wp}
xgp0 sharp s sn gp0 gq0 vpwr vgnd gp l={gp_l} wn={gp_wn} wp={gp_wp}
xxo0 sharp s sn xo0 vpwr vgnd xo l={xo_l} wn={xo_wn} wp={xo_wp}
xor0 sharp s sn or0 vpwr vgnd or l={or_l} wn={or_wn} wp={or_wp}
cao0 ao0 0 0.5f
cgp0 gp0 0 0.5f
cgq0 gq0 0 0.5f
cxo0 xo0 0 0.5f
cor0 or0 0 0.5f

* delays into 12 fF and 50 fF
xao12 clk s sn ao12 vpwr vgnd ao l={ao_l} wn={ao_wn} wp={ao_wp}
xgp12 clk s sn gp12 gq12 vpwr vgnd gp l={gp_l} wn={gp_wn} wp={gp_wp}
xxo12 clk s sn xo12 vpwr vgnd xo l={xo_l} wn={xo_wn} wp={xo_wp}
xor12 clk s sn or12 vpwr vgnd or l={or_l} wn={or_wn} wp={or_wp}
cao12 ao12 0 12f
cgp12 gp12 0 12f
cgq12 gq12 0 12f
cxo12 xo12 0 12f
cor12 or12 0 12f
xao50 clk s sn ao50 vpwr vgnd ao l={ao_l} wn={ao_wn} wp={ao_wp}
xgp50 clk s sn gp50 gq50 vpwr vgnd gp l={gp_l} wn={gp_wn} wp={gp_wp}
xxo50 clk s sn xo50 vpwr vgnd xo l={xo_l} wn={xo_wn} wp={xo_wp}
xor50 clk s sn or50 vpwr vgnd or l={or_l} wn={or_wn} wp={or_wp}
cao50 ao50 0 50f
cgp50 gp50 0 50f
cgq50 gq50 0 50f
cxo50 xo50 0 50f
cor50 or50 0 50f

.csparam ao_l_drawn={ao_l} gp_l_drawn={gp_l} xo_l_drawn={xo_l} or_l_drawn={or_l}
.csparam ao_wn_drawn={ao_wn} gp_wn_drawn={gp_wn} xo_wn_drawn={xo_wn} or_wn_drawn={or_wn}
.csparam ao_wp_drawn={ao_wp} gp_wp_drawn={gp_wp} xo_wp_drawn={xo_wp} or_wp_drawn={or_wp}
.csparam vdd={supply} celsius_c={celsius}

.option method=gear reltol=1e-4
* The dips need a step of 2 ps or less: at 10 ps the deck read them up to
* 2 points shallow.
.tran 10p 10n 0 2p

.control
set num_threads=1
let half = vdd / 2
echo "vdd = $&vdd"
echo "@corner $&celsius_c"

* drawn sizes, kept since a reset evaluates the .csparam lines again
let drawn = vector(12)
let drawn[0] = ao_l_drawn
let drawn[1] = gp_l_drawn
let drawn[2] = xo_l_drawn
let drawn[3] = or_l_drawn
let drawn[4] = ao_wn_drawn
let drawn[5] = gp_wn_drawn
let drawn[6] = xo_wn_drawn
let drawn[7] = or_wn_drawn
let drawn[8] = ao_wp_drawn
let drawn[9] = gp_wp_drawn
let drawn[10] = xo_wp_drawn
let drawn[11] = or_wp_drawn

* Pair sweep.  Each length runs once without mismatch, then at the fast
* corners once per sample with the sample's own seed, so that every length
* sees the same 40 samples.  An .option seed would seed every reset alike,
* so the deck sets none.
compose lengths values 0.15 0.18 0.20 0.22 0.24 0.26 0.28 0.30 0.35 0.40
let samples = 0
if vdd > 1.9
  let samples = 40
end
let rows = length(lengths) + 1
let nominal = unitvec(4)
let worst = unitvec(4)
let worst_at = unitvec(4)
let rise = unitvec(4)
let fall = unitvec(4)
let dips = unitvec(4)
let row = 0
while row < rows
  if row < rows - 1
    let l = lengths[row]
    alterparam ao_l = $&l
    alterparam gp_l = $&l
    alterparam xo_l = $&l
    alterparam or_l = $&l
  else
    let l = drawn[0]
    alterparam ao_l = $&l
    let l = drawn[1]
    alterparam gp_l = $&l
    let l = drawn[2]
    alterparam xo_l = $&l
    let l = drawn[3]
    alterparam or_l = $&l
  end
  let sample = 0
  while sample <= samples
    if sample = 0
      alterparam MC_MM_SWITCH = 0
      alterparam delays = 1
    else
      alterparam MC_MM_SWITCH = 1
      alterparam delays = 0
      setseed $&sample
    end
    reset
    run

    * lowest point over the second and third passing evaluates and their falls
    meas tran m_ao_low min v(ao0) from=5n to=9n
    meas tran m_gp_low min v(gp0) from=5n to=9n
    meas tran m_xo_low min v(xo0) from=5n to=9n
    meas tran m_or_low min v(or0) from=5n to=9n
    let dips[0] = (vdd - m_ao_low) / vdd * 100
    let dips[1] = (vdd - m_gp_low) / vdd * 100
    let dips[2] = (vdd - m_xo_low) / vdd * 100
    let dips[3] = (vdd - m_or_low) / vdd * 100
    if sample = 0
      let nominal[0] = dips[0]
      let nominal[1] = dips[1]
      let nominal[2] = dips[2]
      let nominal[3] = dips[3]
      let worst[0] = dips[0]
      let worst[1] = dips[1]
      let worst[2] = dips[2]
      let worst[3] = dips[3]
      let worst_at[0] = 0
      let worst_at[1] = 0
      let worst_at[2] = 0
      let worst_at[3] = 0
      meas tran m_ao_rise trig v(clk) val=$&half rise=1 td=2.5n targ v(ao12) val=$&half rise=1 td=2.5n
      meas tran m_gp_rise trig v(clk) val=$&half rise=1 td=2.5n targ v(gp12) val=$&half rise=1 td=2.5n
      meas tran m_xo_rise trig v(clk) val=$&half rise=1 td=2.5n targ v(xo12) val=$&half rise=1 td=2.5n
      meas tran m_or_rise trig v(clk) val=$&half rise=1 td=2.5n targ v(or12) val=$&half rise=1 td=2.5n
      meas tran m_ao_fall trig v(clk) val=$&half rise=1 td=8.5n targ v(ao12) val=$&half fall=1 td=8.5n
      meas tran m_gp_fall trig v(clk) val=$&half rise=1 td=8.5n targ v(gp12) val=$&half fall=1 td=8.5n
      meas tran m_xo_fall trig v(clk) val=$&half rise=1 td=8.5n targ v(xo12) val=$&half fall=1 td=8.5n
      meas tran m_or_fall trig v(clk) val=$&half rise=1 td=8.5n targ v(or12) val=$&half fall=1 td=8.5n
      let rise[0] = m_ao_rise * 1e12
      let rise[1] = m_gp_rise * 1e12
      let rise[2] = m_xo_rise * 1e12
      let rise[3] = m_or_rise * 1e12
      let fall[0] = m_ao_fall * 1e12
      let fall[1] = m_gp_fall * 1e12
      let fall[2] = m_xo_fall * 1e12
      let fall[3] = m_or_fall * 1e12
    else
      let c = 0
      while c < 4
        if dips[c] > worst[c]
          let worst[c] = dips[c]
          let worst_at[c] = sample
        end
        let c = c + 1
      end
    end
    destroy tran1
    let sample = sample + 1
  end

  * @pair cell kind length nominal_dip_pct worst_dip_pct worst_sample rise12_ps fall12_ps
  let c = 0
  while c < 4
    if row < rows - 1
      set kind = sweep
      let l = lengths[row]
    else
      set kind = drawn
      let l = drawn[c]
    end
    if c = 0
      set cell = ant_ao21_2
    end
    if c = 1
      set cell = ant_gp_2
    end
    if c = 2
      set cell = ant_xor2_2
    end
    if c = 3
      set cell = ant_or4_2
    end
    let t1 = nominal[c]
    let t2 = worst[c]
    let t3 = worst_at[c]
    let t4 = rise[c]
    let t5 = fall[c]
    echo "@pair $cell $kind $&l $&t1 $&t2 $&t3 $&t4 $&t5"
    let c = c + 1
  end
  let row = row + 1
end

* Width sweep at the drawn pairs: N4, N5 and N2 at one width, P2 at another
alterparam MC_MM_SWITCH = 0
alterparam delays = 1
let l = drawn[0]
alterparam ao_l = $&l
let l = drawn[1]
alterparam gp_l = $&l
let l = drawn[2]
alterparam xo_l = $&l
let l = drawn[3]
alterparam or_l = $&l
compose wns values 1.0 1.1 1.2 1.3 1.35
compose wps values 1.0 1.2 1.4 1.6 1.8
let rows = length(wns) * length(wps) + 1
let row = 0
while row < rows
  if row < rows - 1
    let wn = wns[floor(row / length(wps))]
    let wp = wps[row - floor(row / length(wps)) * length(wps)]
    alterparam ao_wn = $&wn
    alterparam gp_wn = $&wn
    alterparam xo_wn = $&wn
    alterparam or_wn = $&wn
    alterparam ao_wp = $&wp
    alterparam gp_wp = $&wp
    alterparam xo_wp = $&wp
    alterparam or_wp = $&wp
  else
    let w = drawn[4]
    alterparam ao_wn = $&w
    let w = drawn[5]
    alterparam gp_wn = $&w
    let w = drawn[6]
    alterparam xo_wn = $&w
    let w = drawn[7]
    alterparam or_wn = $&w
    let w = drawn[8]
    alterparam ao_wp = $&w
    let w = drawn[9]
    alterparam gp_wp = $&w
    let w = drawn[10]
    alterparam xo_wp = $&w
    let w = drawn[11]
    alterparam or_wp = $&w
  end
  reset
  run
  meas tran m_ao_low min v(ao0) from=5n to=9n
  meas tran m_gp_low min v(gp0) from=5n to=9n
  meas tran m_xo_low min v(xo0) from=5n to=9n
  meas tran m_or_low min v(or0) from=5n to=9n
  meas tran m_ao_rise trig v(clk) val=$&half rise=1 td=2.5n targ v(ao12) val=$&half rise=1 td=2.5n
  meas tran m_gp_rise trig v(clk) val=$&half rise=1 td=2.5n targ v(gp12) val=$&half rise=1 td=2.5n
  meas tran m_xo_rise trig v(clk) val=$&half rise=1 td=2.5n targ v(xo12) val=$&half rise=1 td=2.5n
  meas tran m_or_rise trig v(clk) val=$&half rise=1 td=2.5n targ v(or12) val=$&half rise=1 td=2.5n
  meas tran m_ao_fall trig v(clk) val=$&half rise=1 td=8.5n targ v(ao12) val=$&half fall=1 td=8.5n
  meas tran m_gp_fall trig v(clk) val=$&half rise=1 td=8.5n targ v(gp12) val=$&half fall=1 td=8.5n
  meas tran m_xo_fall trig v(clk) val=$&half rise=1 td=8.5n targ v(xo12) val=$&half fall=1 td=8.5n
  meas tran m_or_fall trig v(clk) val=$&half rise=1 td=8.5n targ v(or12) val=$&half fall=1 td=8.5n
  meas tran m_ao_rise50 trig v(clk) val=$&half rise=1 td=2.5n targ v(ao50) val=$&half rise=1 td=2.5n
  meas tran m_gp_rise50 trig v(clk) val=$&half rise=1 td=2.5n targ v(gp50) val=$&half rise=1 td=2.5n
  meas tran m_xo_rise50 trig v(clk) val=$&half rise=1 td=2.5n targ v(xo50) val=$&half rise=1 td=2.5n
  meas tran m_or_rise50 trig v(clk) val=$&half rise=1 td=2.5n targ v(or50) val=$&half rise=1 td=2.5n
  meas tran m_ao_fall50 trig v(clk) val=$&half rise=1 td=8.5n targ v(ao50) val=$&half fall=1 td=8.5n
  meas tran m_gp_fall50 trig v(clk) val=$&half rise=1 td=8.5n targ v(gp50) val=$&half fall=1 td=8.5n
  meas tran m_xo_fall50 trig v(clk) val=$&half rise=1 td=8.5n targ v(xo50) val=$&half fall=1 td=8.5n
  meas tran m_or_fall50 trig v(clk) val=$&half rise=1 td=8.5n targ v(or50) val=$&half fall=1 td=8.5n

  * @width cell kind wn wp dip_pct rise12_ps fall12_ps rise50_ps fall50_ps
  let c = 0
  while c < 4
    if row < rows - 1
      set kind = sweep
    else
      set kind = drawn
      let wn = drawn[4 + c]
      let wp = drawn[8 + c]
    end
    if c = 0
      set cell = ant_ao21_2
      let t1 = (vdd - m_ao_low) / vdd * 100
      let t2 = m_ao_rise * 1e12
      let t3 = m_ao_fall * 1e12
      let t4 = m_ao_rise50 * 1e12
      let t5 = m_ao_fall50 * 1e12
    end
    if c = 1
      set cell = ant_gp_2
      let t1 = (vdd - m_gp_low) / vdd * 100
      let t2 = m_gp_rise * 1e12
      let t3 = m_gp_fall * 1e12
      let t4 = m_gp_rise50 * 1e12
      let t5 = m_gp_fall50 * 1e12
    end
    if c = 2
      set cell = ant_xor2_2
      let t1 = (vdd - m_xo_low) / vdd * 100
      let t2 = m_xo_rise * 1e12
      let t3 = m_xo_fall * 1e12
      let t4 = m_xo_rise50 * 1e12
      let t5 = m_xo_fall50 * 1e12
    end
    if c = 3
      set cell = ant_or4_2
      let t1 = (vdd - m_or_low) / vdd * 100
      let t2 = m_or_rise * 1e12
      let t3 = m_or_fall * 1e12
      let t4 = m_or_rise50 * 1e12
      let t5 = m_or_fall50 * 1e12
    end
    echo "@width $cell $kind $&wn $&wp $&t1 $&t2 $&t3 $&t4 $&t5"
    let c = c + 1
  end
  destroy tran1
  let row = row + 1
end
echo "@end"
quit
.endc
.end
