* ANT output switch sizing: CLKD pair per cell, then N4, N5 and N2; the last row of each table is the one drawn
* run by make sizing (benches/stage.mk) at ff hot and cold, tt and ss, from a folder whose models.spice sets the corner
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include "models.spice"

* drawn sizes
* Each pair is sized at ff_100C_1v95 so that A of the slowest passing N-block
* is below 0.4 V at least 10 ps before CLKD reaches half supply. Only the
* first nfet and the second pfet are long. A pair with all four devices long
* holds CLKD high for longer after CLK falls, and J is then discharged below
* 0 V while A precharges, which raises the dip from under 2% to 7-9% of the supply.
.param ao_n1_w=0.42 ao_n1_l=0.30 ao_p2_w=0.42 ao_p2_l=0.30
.param gp_n1_w=0.42 gp_n1_l=0.20 gp_p2_w=0.42 gp_p2_l=0.20
.param xor_n1_w=0.42 xor_n1_l=0.30 xor_p2_w=0.42 xor_p2_l=0.30
.param wn4=1.0 wn5=1.0 wn2=1.0

* wiring of the ant_gp_2 P_N stage as extracted before N5, the largest of the three cells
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

* stage with N5: X -N4(CLK)- J -N5(CLKD)- K, J uncontacted between N4 and N5
.subckt switched_stage clk clkd a f x vpwr vgnd
xp1 a clk vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.415 pd=2.83 as=0.27 ps=1.54
xn1 f clk vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.27 pd=1.54 as=0.27 ps=1.54
xp2 x a vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.415 pd=2.83 as=0.415 ps=2.83
xp3 k a vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.415 pd=2.83 as=0.27 ps=1.54
xn2 k a vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w={wn2} l=0.15 ad={0.27*wn2} pd={0.54+wn2} as={0.27*wn2} ps={0.54+wn2}
xn4 x clk j vgnd sky130_fd_pr__nfet_01v8_lvt w={wn4} l=0.15 ad={0.415*wn4} pd={0.83+2*wn4} as={0.105*wn4} ps=0.21
xn5 j clkd k vgnd sky130_fd_pr__nfet_01v8_lvt w={wn5} l=0.15 ad={0.105*wn5} pd=0.21 as={0.27*wn5} ps={0.54+wn5}
xn3 a k f vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.3275 pd=1.655 as=0.27 ps=1.54
xw clk a f k x vgnd wiring
.ends

* the paper's stage, N4 from X to K
.subckt paper_stage clk a f x vpwr vgnd
xp1 a clk vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.415 pd=2.83 as=0.27 ps=1.54
xn1 f clk vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.27 pd=1.54 as=0.27 ps=1.54
xp2 x a vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.415 pd=2.83 as=0.415 ps=2.83
xp3 k a vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.415 pd=2.83 as=0.27 ps=1.54
xn2 k a vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.27 pd=1.54 as=0.27 ps=1.54
xn4 x clk k vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.415 pd=2.83 as=0.27 ps=1.54
xn3 a k f vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.3275 pd=1.655 as=0.27 ps=1.54
xw clk a f k x vgnd wiring
.ends

* CLK to CLKD, two inverters
.subckt clock_delay clk clkd vpwr vgnd n1_w=0.42 n1_l=0.15 p2_w=0.42 p2_l=0.15
xn1 mid clk vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w={n1_w} l={n1_l} ad={0.27*n1_w} pd={0.54+n1_w} as={0.27*n1_w} ps={0.54+n1_w}
xp1 mid clk vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 pd=0.96 as=0.113 ps=0.96
xn2 clkd mid vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 pd=0.96 as=0.113 ps=0.96
xp2 clkd mid vpwr vpwr sky130_fd_pr__pfet_01v8 w={p2_w} l={p2_l} ad={0.27*p2_w} pd={0.54+p2_w} as={0.27*p2_w} ps={0.54+p2_w}
* wiring of CLKB and CLKD from the extracted cells (ant_gp_2's CLKD runs to both stages)
cmid mid vgnd 1.4f
.ends

* supplies and clock
vvpwr vpwr 0 {supply}
vvgnd vgnd 0 0
vlo lo 0 0
vhi hi 0 {supply}
* 53 ps from 20% to 80%, period 2 ns, rising at 1, 3, 5, 7 and 9 ns
vclk clk 0 pulse(0 {supply} 1n 88.5p 88.5p 911.5p 2n)

* data: off at the first evaluate, passing at the next three, off at the fifth
vdata s 0 pwl(0 0 2.5n 0 2.5885n {supply} 8.5n {supply} 8.5885n 0)
vdatan sn 0 pwl(0 {supply} 2.5n {supply} 2.5885n 0 8.5n 0 8.5885n {supply})

* ant_ao21_2 passing through P and C in series, 0.5 fF
xaod clk ao_clkd vpwr vgnd clock_delay n1_w={ao_n1_w} n1_l={ao_n1_l} p2_w={ao_p2_w} p2_l={ao_p2_l}
cao_clkd ao_clkd vgnd 1.15f
xao clk ao_clkd ao_a ao_f ao_x vpwr vgnd switched_stage
xao_g ao_a lo ao_f vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.3 pd=2.6 as=0.155 ps=1.31
xao_p ao_a s ao_m vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.3275 pd=1.655 as=0.155 ps=1.31
xao_c ao_m s ao_f vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.155 pd=1.31 as=0.155 ps=1.31
cao_x ao_x vgnd 0.5f

* ant_gp_2, P_N passing through A and B in series, one pair for both stages, 0.5 fF
xgpd clk gp_clkd vpwr vgnd clock_delay n1_w={gp_n1_w} n1_l={gp_n1_l} p2_w={gp_p2_w} p2_l={gp_p2_l}
cgp_clkd gp_clkd vgnd 1.9f
xgp clk gp_clkd gp_a gp_f gp_x vpwr vgnd switched_stage
xgp_a gp_a hi gp_m1 vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.3275 pd=1.655 as=0.155 ps=1.31
xgp_b gp_m1 s gp_f vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.155 pd=1.31 as=0.155 ps=1.31
xgp_bn gp_f sn gp_m2 vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.155 pd=1.31 as=0.155 ps=1.31
xgp_an gp_m2 lo gp_a vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.155 pd=1.31 as=0.3 ps=2.6
cgp_x gp_x vgnd 0.5f
xgn clk gp_clkd gn_a gn_f gn_x vpwr vgnd switched_stage
xgn_an gn_a lo gn_f vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.3275 pd=1.655 as=0.155 ps=1.31
xgn_bn gn_a sn gn_f vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.3 pd=2.6 as=0.155 ps=1.31
cgn_x gn_x vgnd 0.5f

* ant_xor2_2 passing through A and B_N in series, 0.5 fF
xxod clk xo_clkd vpwr vgnd clock_delay n1_w={xor_n1_w} n1_l={xor_n1_l} p2_w={xor_p2_w} p2_l={xor_p2_l}
cxo_clkd xo_clkd vgnd 1.15f
xxo clk xo_clkd xo_a xo_f xo_x vpwr vgnd switched_stage
xxo_a xo_a hi xo_m1 vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.3275 pd=1.655 as=0.155 ps=1.31
xxo_bn xo_m1 s xo_f vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.155 pd=1.31 as=0.155 ps=1.31
xxo_b xo_f sn xo_m2 vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.155 pd=1.31 as=0.155 ps=1.31
xxo_an xo_m2 lo xo_a vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.155 pd=1.31 as=0.3 ps=2.6
cxo_x xo_x vgnd 0.5f

* ant_ao21_2 into 12 fF and 50 fF, each with its own pair
xa12d clk a12_clkd vpwr vgnd clock_delay n1_w={ao_n1_w} n1_l={ao_n1_l} p2_w={ao_p2_w} p2_l={ao_p2_l}
ca12_clkd a12_clkd vgnd 1.15f
xa12 clk a12_clkd a12_a a12_f a12_x vpwr vgnd switched_stage
xa12_g a12_a lo a12_f vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.3 pd=2.6 as=0.155 ps=1.31
xa12_p a12_a s a12_m vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.3275 pd=1.655 as=0.155 ps=1.31
xa12_c a12_m s a12_f vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.155 pd=1.31 as=0.155 ps=1.31
ca12_x a12_x vgnd 12f
xa50d clk a50_clkd vpwr vgnd clock_delay n1_w={ao_n1_w} n1_l={ao_n1_l} p2_w={ao_p2_w} p2_l={ao_p2_l}
ca50_clkd a50_clkd vgnd 1.15f
xa50 clk a50_clkd a50_a a50_f a50_x vpwr vgnd switched_stage
xa50_g a50_a lo a50_f vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.3 pd=2.6 as=0.155 ps=1.31
xa50_p a50_a s a50_m vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.3275 pd=1.655 as=0.155 ps=1.31
xa50_c a50_m s a50_f vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.155 pd=1.31 as=0.155 ps=1.31
ca50_x a50_x vgnd 50f

* the paper's stage on the same N-block, 0.5, 12 and 50 fF
xpp0 clk pp0_a pp0_f pp0_x vpwr vgnd paper_stage
xpp0_g pp0_a lo pp0_f vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.3 pd=2.6 as=0.155 ps=1.31
xpp0_p pp0_a s pp0_m vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.3275 pd=1.655 as=0.155 ps=1.31
xpp0_c pp0_m s pp0_f vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.155 pd=1.31 as=0.155 ps=1.31
cpp0_x pp0_x vgnd 0.5f
xpp12 clk pp12_a pp12_f pp12_x vpwr vgnd paper_stage
xpp12_g pp12_a lo pp12_f vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.3 pd=2.6 as=0.155 ps=1.31
xpp12_p pp12_a s pp12_m vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.3275 pd=1.655 as=0.155 ps=1.31
xpp12_c pp12_m s pp12_f vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.155 pd=1.31 as=0.155 ps=1.31
cpp12_x pp12_x vgnd 12f
xpp50 clk pp50_a pp50_f pp50_x vpwr vgnd paper_stage
xpp50_g pp50_a lo pp50_f vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.3 pd=2.6 as=0.155 ps=1.31
xpp50_p pp50_a s pp50_m vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.3275 pd=1.655 as=0.155 ps=1.31
xpp50_c pp50_m s pp50_f vgnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.155 pd=1.31 as=0.155 ps=1.31
cpp50_x pp50_x vgnd 50f

.csparam ao_n1_w_drawn={ao_n1_w} ao_n1_l_drawn={ao_n1_l} ao_p2_w_drawn={ao_p2_w} ao_p2_l_drawn={ao_p2_l}
.csparam gp_n1_w_drawn={gp_n1_w} gp_n1_l_drawn={gp_n1_l} gp_p2_w_drawn={gp_p2_w} gp_p2_l_drawn={gp_p2_l}
.csparam xor_n1_w_drawn={xor_n1_w} xor_n1_l_drawn={xor_n1_l} xor_p2_w_drawn={xor_p2_w} xor_p2_l_drawn={xor_p2_l}
.csparam wn4_drawn={wn4} wn5_drawn={wn5} wn2_drawn={wn2} vdd={supply} celsius_c={celsius}

.option method=gear reltol=1e-4
.tran 5p 10n

.control
set num_threads=1
let half = vdd / 2
echo "corner: $&celsius_c C, $&vdd V"

* drawn sizes, kept since a reset evaluates the .csparam lines again
let ao_drawn = vector(4)
let ao_drawn[0] = ao_n1_w_drawn
let ao_drawn[1] = ao_n1_l_drawn
let ao_drawn[2] = ao_p2_w_drawn
let ao_drawn[3] = ao_p2_l_drawn
let gp_drawn = vector(4)
let gp_drawn[0] = gp_n1_w_drawn
let gp_drawn[1] = gp_n1_l_drawn
let gp_drawn[2] = gp_p2_w_drawn
let gp_drawn[3] = gp_p2_l_drawn
let xor_drawn = vector(4)
let xor_drawn[0] = xor_n1_w_drawn
let xor_drawn[1] = xor_n1_l_drawn
let xor_drawn[2] = xor_p2_w_drawn
let xor_drawn[3] = xor_p2_l_drawn
let switch_drawn = vector(3)
let switch_drawn[0] = wn4_drawn
let switch_drawn[1] = wn5_drawn
let switch_drawn[2] = wn2_drawn

* pair sizes swept, the same in every cell
compose n1_ws values 0.42 0.42 0.42 0.42 0.42 0.42 0.42
compose n1_ls values 0.15 0.20 0.25 0.30 0.40 0.25 0.30
compose p2_ws values 0.42 0.42 0.42 0.42 0.42 0.42 0.42
compose p2_ls values 0.15 0.20 0.25 0.30 0.40 0.15 0.15
let rows = length(n1_ws) + 1
let sizes = unitvec(12 * rows)
let clkd_ps = unitvec(3 * rows)
let lag_ps = unitvec(3 * rows)
let a_ps = unitvec(3 * rows)
let j_v = unitvec(3 * rows)
let dip_pct = unitvec(3 * rows)

* sweep, then the drawn pairs
let i = 0
while i < rows
  let k = 0
  while k < 4
    if i < rows - 1
      let size = n1_ws[i]
      if k = 1
        let size = n1_ls[i]
      end
      if k = 2
        let size = p2_ws[i]
      end
      if k = 3
        let size = p2_ls[i]
      end
      let sizes[12 * i + k] = size
      let sizes[12 * i + 4 + k] = size
      let sizes[12 * i + 8 + k] = size
    else
      let sizes[12 * i + k] = ao_drawn[k]
      let sizes[12 * i + 4 + k] = gp_drawn[k]
      let sizes[12 * i + 8 + k] = xor_drawn[k]
    end
    let k = k + 1
  end
  let size = sizes[12 * i + 0]
  alterparam ao_n1_w = $&size
  let size = sizes[12 * i + 1]
  alterparam ao_n1_l = $&size
  let size = sizes[12 * i + 2]
  alterparam ao_p2_w = $&size
  let size = sizes[12 * i + 3]
  alterparam ao_p2_l = $&size
  let size = sizes[12 * i + 4]
  alterparam gp_n1_w = $&size
  let size = sizes[12 * i + 5]
  alterparam gp_n1_l = $&size
  let size = sizes[12 * i + 6]
  alterparam gp_p2_w = $&size
  let size = sizes[12 * i + 7]
  alterparam gp_p2_l = $&size
  let size = sizes[12 * i + 8]
  alterparam xor_n1_w = $&size
  let size = sizes[12 * i + 9]
  alterparam xor_n1_l = $&size
  let size = sizes[12 * i + 10]
  alterparam xor_p2_w = $&size
  let size = sizes[12 * i + 11]
  alterparam xor_p2_l = $&size
  reset
  run

  * second passing evaluate, CLK rising at 5 ns and falling at 6 ns
  meas tran m_clk_rise when v(clk)=$&half rise=1 td=4.5n
  meas tran m_clk_fall when v(clk)=$&half fall=1 td=5.5n
  meas tran m_ao_clkd_rise when v(ao_clkd)=$&half rise=1 td=4.5n
  meas tran m_ao_clkd_fall when v(ao_clkd)=$&half fall=1 td=5.5n
  meas tran m_ao_a when v(ao_a)=0.4 fall=1 td=4.5n
  meas tran m_ao_j find v(xao.j) at=4.98n
  meas tran m_ao_low min v(ao_x) from=5n to=9n
  meas tran m_gp_clkd_rise when v(gp_clkd)=$&half rise=1 td=4.5n
  meas tran m_gp_clkd_fall when v(gp_clkd)=$&half fall=1 td=5.5n
  meas tran m_gp_a when v(gp_a)=0.4 fall=1 td=4.5n
  meas tran m_gp_j find v(xgp.j) at=4.98n
  meas tran m_gp_low min v(gp_x) from=5n to=9n
  meas tran m_xo_clkd_rise when v(xo_clkd)=$&half rise=1 td=4.5n
  meas tran m_xo_clkd_fall when v(xo_clkd)=$&half fall=1 td=5.5n
  meas tran m_xo_a when v(xo_a)=0.4 fall=1 td=4.5n
  meas tran m_xo_j find v(xxo.j) at=4.98n
  meas tran m_xo_low min v(xo_x) from=5n to=9n

  let clkd_ps[3 * i + 0] = (m_ao_clkd_rise - m_clk_rise) * 1e12
  let lag_ps[3 * i + 0] = (m_ao_clkd_fall - m_clk_fall) * 1e12
  let a_ps[3 * i + 0] = (m_ao_a - m_clk_rise) * 1e12
  let j_v[3 * i + 0] = m_ao_j
  let dip_pct[3 * i + 0] = (vdd - m_ao_low) / vdd * 100
  let clkd_ps[3 * i + 1] = (m_gp_clkd_rise - m_clk_rise) * 1e12
  let lag_ps[3 * i + 1] = (m_gp_clkd_fall - m_clk_fall) * 1e12
  let a_ps[3 * i + 1] = (m_gp_a - m_clk_rise) * 1e12
  let j_v[3 * i + 1] = m_gp_j
  let dip_pct[3 * i + 1] = (vdd - m_gp_low) / vdd * 100
  let clkd_ps[3 * i + 2] = (m_xo_clkd_rise - m_clk_rise) * 1e12
  let lag_ps[3 * i + 2] = (m_xo_clkd_fall - m_clk_fall) * 1e12
  let a_ps[3 * i + 2] = (m_xo_a - m_clk_rise) * 1e12
  let j_v[3 * i + 2] = m_xo_j
  let dip_pct[3 * i + 2] = (vdd - m_xo_low) / vdd * 100
  destroy tran1
  let i = i + 1
end

* one table per cell
let clkd_r = floor(clkd_ps * 10 + 0.5) / 10
let lag_r = floor(lag_ps * 10 + 0.5) / 10
let a_r = floor(a_ps * 10 + 0.5) / 10
let margin_r = floor((clkd_ps - a_ps) * 10 + 0.5) / 10
let j_r = floor(j_v * 1000 + 0.5) / 1000
let dip_r = floor(dip_pct * 10 + 0.5) / 10
let c = 0
while c < 3
  if c = 0
    echo "ant_ao21_2 pair, P and C passing"
  end
  if c = 1
    echo "ant_gp_2 pair, P_N passing through A and B"
  end
  if c = 2
    echo "ant_xor2_2 pair, A and B_N passing"
  end
  echo "n1_w n1_l p2_w p2_l clkd_ps a_ps margin_ps clkd_fall_ps j_v dip_pct"
  let i = 0
  while i < rows
    let k = 3 * i + c
    let n1w = sizes[12 * i + 4 * c]
    let n1l = sizes[12 * i + 4 * c + 1]
    let p2w = sizes[12 * i + 4 * c + 2]
    let p2l = sizes[12 * i + 4 * c + 3]
    let t1 = clkd_r[k]
    let t2 = a_r[k]
    let t3 = margin_r[k]
    let t4 = lag_r[k]
    let t5 = j_r[k]
    let t6 = dip_r[k]
    echo "$&n1w $&n1l $&p2w $&p2l $&t1 $&t2 $&t3 $&t4 $&t5 $&t6"
    let i = i + 1
  end
  let c = c + 1
end

* N4, N5 and N2 at one width, ant_ao21_2 with its drawn pair
compose widths values 1.0 1.5 2.0
let rows = length(widths) + 1
let width_um = unitvec(rows + 1)
let fall12_ps = unitvec(rows + 1)
let fall50_ps = unitvec(rows + 1)
let dip0_pct = unitvec(rows + 1)
let i = 0
while i < rows
  if i < rows - 1
    let w = widths[i]
    alterparam wn4 = $&w
    alterparam wn5 = $&w
    alterparam wn2 = $&w
    let width_um[i + 1] = w
  else
    let w = switch_drawn[0]
    alterparam wn4 = $&w
    let w = switch_drawn[1]
    alterparam wn5 = $&w
    let w = switch_drawn[2]
    alterparam wn2 = $&w
    let width_um[i + 1] = switch_drawn[0]
  end
  reset
  run

  * fall at the evaluate rising at 9 ns, after two held-high ones
  meas tran m_fall12 trig v(clk) val=$&half rise=1 td=8.5n targ v(a12_x) val=$&half fall=1 td=8.5n
  meas tran m_fall50 trig v(clk) val=$&half rise=1 td=8.5n targ v(a50_x) val=$&half fall=1 td=8.5n
  meas tran m_low min v(ao_x) from=5n to=9n
  let fall12_ps[i + 1] = m_fall12 * 1e12
  let fall50_ps[i + 1] = m_fall50 * 1e12
  let dip0_pct[i + 1] = (vdd - m_low) / vdd * 100

  * the paper's stage, which the sweep leaves alone
  if i = 0
    meas tran m_paper_fall12 trig v(clk) val=$&half rise=1 td=8.5n targ v(pp12_x) val=$&half fall=1 td=8.5n
    meas tran m_paper_fall50 trig v(clk) val=$&half rise=1 td=8.5n targ v(pp50_x) val=$&half fall=1 td=8.5n
    meas tran m_paper_low min v(pp0_x) from=5n to=9n
    let fall12_ps[0] = m_paper_fall12 * 1e12
    let fall50_ps[0] = m_paper_fall50 * 1e12
    let dip0_pct[0] = (vdd - m_paper_low) / vdd * 100
  end
  destroy tran1
  let i = i + 1
end

let f12_r = floor(fall12_ps * 10 + 0.5) / 10
let f50_r = floor(fall50_ps * 10 + 0.5) / 10
let dip0_r = floor(dip0_pct * 10 + 0.5) / 10
echo "ant_ao21_2 output switch, fall from CLK into 12 fF and 50 fF, dip at 0.5 fF"
echo "stage n4_n5_n2_um fall12_ps fall50_ps dip_pct"
let i = 0
while i < rows + 1
  let t1 = width_um[i]
  let t2 = f12_r[i]
  let t3 = f50_r[i]
  let t4 = dip0_r[i]
  if i = 0
    echo "paper $&t1 $&t2 $&t3 $&t4"
  else
    echo "switched $&t1 $&t2 $&t3 $&t4"
  end
  let i = i + 1
end
quit
.endc
.end
