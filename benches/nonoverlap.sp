non-overlap clock generator, phases, gaps, skew, chop phases and supply current

.csparam vdd={vdd}
.csparam fclk={fclk}

vdd vdd 0 {vdd}
vss vss 0 0

* pmos gate loads sit on their own supply, so their channel charge is not
* returned through the measured one
vtg vtg 0 {vdd}

* clock, decision and control pins
vclk clk_src 0 pulse(0 {vdd} {1/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
rclk clk_src clk 50
vy y_src 0 pulse(0 {vdd} {1/fclk+20n} 1n 1n {1/fclk-1n} {2/fclk})
ry y_src y 1k
vyb yb_src 0 pulse({vdd} 0 {1/fclk+20n} 1n 1n {1/fclk-1n} {2/fclk})
ryb yb_src yb 1k
vrst rst_src 0 pwl(0 {vdd} {1.5/fclk} {vdd} {1.5/fclk+1n} 0)
rrst rst_src rsti 1k
vcal cal_src 0 pwl(0 0 {3.5/fclk} 0 {3.5/fclk+1n} {vdd} {7/fclk+3n} {vdd} {7/fclk+4n} 0)
rcal cal_src cal 1k

* chop moves a few ns after a rising clock, as from a flip-flop. it toggles three
* times under cal and is high when cal falls 3 ns after the clock at 7 periods,
* then falls 5 ns and rises 2 ns after a clock edge.
vchop chop_src 0 pwl(0 0
+ {4/fclk+3n} 0 {4/fclk+4n} {vdd}
+ {5/fclk+3n} {vdd} {5/fclk+4n} 0
+ {6/fclk+3n} 0 {6/fclk+4n} {vdd}
+ {8/fclk+5n} {vdd} {8/fclk+6n} 0
+ {9/fclk+2n} 0 {9/fclk+3n} {vdd})
rchop chop_src chop 1k

xdut vdd vss clk y yb rsti cal chop p1 p1b p1e p1eb p2 p2b p2e p2eb dp dpb dn dnb rsto rstob calo calob cs csb cx cxb
+ nonoverlap

* transmission-gate loads, 250 fF of gates and 30 fF of wire each
xl_p1 vss p1 vss vss sg13_lv_nmos w=180u l=0.13u ng=18 as=34p ad=30.6p ps=206.8u pd=186.1u
xl_p1e vss p1e vss vss sg13_lv_nmos w=180u l=0.13u ng=18 as=34p ad=30.6p ps=206.8u pd=186.1u
xl_p2 vss p2 vss vss sg13_lv_nmos w=180u l=0.13u ng=18 as=34p ad=30.6p ps=206.8u pd=186.1u
xl_p2e vss p2e vss vss sg13_lv_nmos w=180u l=0.13u ng=18 as=34p ad=30.6p ps=206.8u pd=186.1u
xl_dp vss dp vss vss sg13_lv_nmos w=180u l=0.13u ng=18 as=34p ad=30.6p ps=206.8u pd=186.1u
xl_dn vss dn vss vss sg13_lv_nmos w=180u l=0.13u ng=18 as=34p ad=30.6p ps=206.8u pd=186.1u
xl_p1b vtg p1b vtg vtg sg13_lv_pmos w=190u l=0.13u ng=19 as=34p ad=34p ps=206.8u pd=206.8u
xl_p1eb vtg p1eb vtg vtg sg13_lv_pmos w=190u l=0.13u ng=19 as=34p ad=34p ps=206.8u pd=206.8u
xl_p2b vtg p2b vtg vtg sg13_lv_pmos w=190u l=0.13u ng=19 as=34p ad=34p ps=206.8u pd=206.8u
xl_p2eb vtg p2eb vtg vtg sg13_lv_pmos w=190u l=0.13u ng=19 as=34p ad=34p ps=206.8u pd=206.8u
xl_dpb vtg dpb vtg vtg sg13_lv_pmos w=190u l=0.13u ng=19 as=34p ad=34p ps=206.8u pd=206.8u
xl_dnb vtg dnb vtg vtg sg13_lv_pmos w=190u l=0.13u ng=19 as=34p ad=34p ps=206.8u pd=206.8u
cw_p1 p1 vss 30f
cw_p1e p1e vss 30f
cw_p2 p2 vss 30f
cw_p2e p2e vss 30f
cw_dp dp vss 30f
cw_dn dn vss 30f
cw_p1b p1b vss 30f
cw_p1eb p1eb vss 30f
cw_p2b p2b vss 30f
cw_p2eb p2eb vss 30f
cw_dpb dpb vss 30f
cw_dnb dnb vss 30f

* reset and calibration loads, 120 fF of gates and 30 fF of wire each
xl_rsto vss rsto vss vss sg13_lv_nmos w=90u l=0.13u ng=9 as=17p ad=17p ps=103.4u pd=103.4u
xl_calo vss calo vss vss sg13_lv_nmos w=90u l=0.13u ng=9 as=17p ad=17p ps=103.4u pd=103.4u
xl_rstob vtg rstob vtg vtg sg13_lv_pmos w=90u l=0.13u ng=9 as=17p ad=17p ps=103.4u pd=103.4u
xl_calob vtg calob vtg vtg sg13_lv_pmos w=90u l=0.13u ng=9 as=17p ad=17p ps=103.4u pd=103.4u
cw_rsto rsto vss 30f
cw_calo calo vss 30f
cw_rstob rstob vss 30f
cw_calob calob vss 30f

* chopper switch gates, 120 fF of gates and 30 fF of wire each
xl_cs vss cs vss vss sg13_lv_nmos w=90u l=0.13u ng=9 as=17p ad=17p ps=103.4u pd=103.4u
xl_cx vss cx vss vss sg13_lv_nmos w=90u l=0.13u ng=9 as=17p ad=17p ps=103.4u pd=103.4u
xl_csb vtg csb vtg vtg sg13_lv_pmos w=90u l=0.13u ng=9 as=17p ad=17p ps=103.4u pd=103.4u
xl_cxb vtg cxb vtg vtg sg13_lv_pmos w=90u l=0.13u ng=9 as=17p ad=17p ps=103.4u pd=103.4u
cw_cs cs vss 30f
cw_cx cx vss 30f
cw_csb csb vss 30f
cw_cxb cxb vss 30f

.control
save clk y p1 p1b p1e p1eb p2 p2b p2e p2eb dp dpb dn dnb rsto rstob calo calob cs csb cx cxb i(vdd)
let period = 1/fclk
let stop = 9.6*period
tran 0.1n $&stop 0 0.2n
let half = vdd/2

* clock rises at 4 and 5 periods and falls at 4.5. y is high in clock 3 and low in clock 4.
* inner measures go to /dev/null so that only the figures below are printed
let t_rise = 4*period
let t_fall = 4.5*period
let t_dp = 3.25*period
meas tran p1_up when v(p1)=$&half rise=1 td=$&t_rise > /dev/null
meas tran p1b_dn when v(p1b)=$&half fall=1 td=$&t_rise > /dev/null
meas tran p1e_up when v(p1e)=$&half rise=1 td=$&t_rise > /dev/null
meas tran p1eb_dn when v(p1eb)=$&half fall=1 td=$&t_rise > /dev/null
meas tran p2_dn when v(p2)=$&half fall=1 td=$&t_rise > /dev/null
meas tran p2b_up when v(p2b)=$&half rise=1 td=$&t_rise > /dev/null
meas tran p2e_dn when v(p2e)=$&half fall=1 td=$&t_rise > /dev/null
meas tran p2eb_up when v(p2eb)=$&half rise=1 td=$&t_rise > /dev/null
meas tran p1_dn when v(p1)=$&half fall=1 td=$&t_fall > /dev/null
meas tran p1b_up when v(p1b)=$&half rise=1 td=$&t_fall > /dev/null
meas tran p1e_dn when v(p1e)=$&half fall=1 td=$&t_fall > /dev/null
meas tran p1eb_up when v(p1eb)=$&half rise=1 td=$&t_fall > /dev/null
meas tran p2_up when v(p2)=$&half rise=1 td=$&t_fall > /dev/null
meas tran p2b_dn when v(p2b)=$&half fall=1 td=$&t_fall > /dev/null
meas tran p2e_up when v(p2e)=$&half rise=1 td=$&t_fall > /dev/null
meas tran p2eb_dn when v(p2eb)=$&half fall=1 td=$&t_fall > /dev/null
meas tran p2_end when v(p2)=$&half fall=1 td=$&t_fall > /dev/null
meas tran p2_dp when v(p2)=$&half rise=1 td=$&t_dp > /dev/null
meas tran dp_up when v(dp)=$&half rise=1 td=$&t_dp > /dev/null
meas tran dpb_dn when v(dpb)=$&half fall=1 td=$&t_dp > /dev/null
meas tran dp_dn when v(dp)=$&half fall=1 td=$&t_dp > /dev/null
meas tran dpb_up when v(dpb)=$&half rise=1 td=$&t_dp > /dev/null
meas tran dn_up when v(dn)=$&half rise=1 td=$&t_fall > /dev/null
meas tran dnb_dn when v(dnb)=$&half fall=1 td=$&t_fall > /dev/null
meas tran dn_dn when v(dn)=$&half fall=1 td=$&t_fall > /dev/null
meas tran dnb_up when v(dnb)=$&half rise=1 td=$&t_fall > /dev/null

* dac gates must stay low while y switches, 20 ns after the clock rises
let t_y3 = 3*period + 16n
let t_y3e = 3.45*period
let t_y4 = 4*period + 16n
let t_y4e = 4.45*period
meas tran dp_y3 max v(dp) from=$&t_y3 to=$&t_y3e > /dev/null
meas tran dn_y3 max v(dn) from=$&t_y3 to=$&t_y3e > /dev/null
meas tran dp_y4 max v(dp) from=$&t_y4 to=$&t_y4e > /dev/null
meas tran dn_y4 max v(dn) from=$&t_y4 to=$&t_y4e > /dev/null

* reset released at 1.5 periods, calibration raised at 3.5
let t_rst = 1.5*period
let t_cal = 3.5*period
meas tran rsto_dn when v(rsto)=$&half fall=1 td=$&t_rst > /dev/null
meas tran rstob_up when v(rstob)=$&half rise=1 td=$&t_rst > /dev/null
meas tran calo_up when v(calo)=$&half rise=1 td=$&t_cal > /dev/null
meas tran calob_dn when v(calob)=$&half fall=1 td=$&t_cal > /dev/null

let t_avg = 2*period
let t_avge = 5*period
meas tran idd_avg avg i(vdd) from=$&t_avg to=$&t_avge > /dev/null

let gap12 = (p2_up - p1_dn)*1e9
let gap21 = (p1_up - p2_dn)*1e9
let early1 = (p1_dn - p1e_dn)*1e9
let early2 = (p2_dn - p2e_dn)*1e9
let window2 = (p2_end - p2_up)*1e9

let lag = vector(2)
let lag[0] = p1e_up - p1_up
let lag[1] = p2e_up - p2_up
let riselag = vecmax(lag)*1e9

let pairs = vector(12)
let pairs[0] = abs(p1b_dn - p1_up)
let pairs[1] = abs(p1b_up - p1_dn)
let pairs[2] = abs(p1eb_dn - p1e_up)
let pairs[3] = abs(p1eb_up - p1e_dn)
let pairs[4] = abs(p2b_dn - p2_up)
let pairs[5] = abs(p2b_up - p2_dn)
let pairs[6] = abs(p2eb_dn - p2e_up)
let pairs[7] = abs(p2eb_up - p2e_dn)
let pairs[8] = abs(dpb_dn - dp_up)
let pairs[9] = abs(dpb_up - dp_dn)
let pairs[10] = abs(dnb_dn - dn_up)
let pairs[11] = abs(dnb_up - dn_dn)
let skew = vecmax(pairs)*1e9

let follow = vector(4)
let follow[0] = abs(dp_up - p2_dp)
let follow[1] = abs(dp_dn - p2_dn)
let follow[2] = abs(dn_up - p2_up)
let follow[3] = abs(dn_dn - p2_end)
let daclag = vecmax(follow)*1e9

let peaks = vector(4)
let peaks[0] = dp_y3
let peaks[1] = dn_y3
let peaks[2] = dp_y4
let peaks[3] = dn_y4
let glitch = vecmax(peaks)*1e3

let buffers = vector(4)
let buffers[0] = rsto_dn - t_rst
let buffers[1] = rstob_up - t_rst
let buffers[2] = calo_up - t_cal
let buffers[3] = calob_dn - t_cal
let buffer = vecmax(buffers)*1e9

let idd = -idd_avg*1e6

* chop changes at the clocks that rise at 7, 8 and 9 periods: swap as cal is
* released, straight, swap. a switch is off once its true line is below half
* supply and its complement above, and on from the first of the two crossings.
let lo = 0.1*vdd
let hi = 0.9*vdd
let t_c7 = 7*period
let t_c8 = 8*period
let t_c9 = 9*period
let t_k7 = 7*period - 10n
let t_k8 = 8*period - 10n
let t_k9 = 9*period - 10n
meas tran k7_clk when v(clk)=$&half rise=1 td=$&t_k7 > /dev/null
meas tran k8_clk when v(clk)=$&half rise=1 td=$&t_k8 > /dev/null
meas tran k9_clk when v(clk)=$&half rise=1 td=$&t_k9 > /dev/null
meas tran k7_p2 when v(p2)=$&half fall=1 td=$&t_k7 > /dev/null
meas tran k8_p2 when v(p2)=$&half fall=1 td=$&t_k8 > /dev/null
meas tran k9_p2 when v(p2)=$&half fall=1 td=$&t_k9 > /dev/null
meas tran k7_p1e when v(p1e)=$&half fall=1 td=$&t_c7 > /dev/null
meas tran k8_p1e when v(p1e)=$&half fall=1 td=$&t_c8 > /dev/null
meas tran k9_p1e when v(p1e)=$&half fall=1 td=$&t_c9 > /dev/null

meas tran k7_cs when v(cs)=$&half fall=1 td=$&t_c7 > /dev/null
meas tran k7_csb when v(csb)=$&half rise=1 td=$&t_c7 > /dev/null
meas tran k7_cx when v(cx)=$&half rise=1 td=$&t_c7 > /dev/null
meas tran k7_cxb when v(cxb)=$&half fall=1 td=$&t_c7 > /dev/null
meas tran k8_cx when v(cx)=$&half fall=1 td=$&t_c8 > /dev/null
meas tran k8_cxb when v(cxb)=$&half rise=1 td=$&t_c8 > /dev/null
meas tran k8_cs when v(cs)=$&half rise=1 td=$&t_c8 > /dev/null
meas tran k8_csb when v(csb)=$&half fall=1 td=$&t_c8 > /dev/null
meas tran k9_cs when v(cs)=$&half fall=1 td=$&t_c9 > /dev/null
meas tran k9_csb when v(csb)=$&half rise=1 td=$&t_c9 > /dev/null
meas tran k9_cx when v(cx)=$&half rise=1 td=$&t_c9 > /dev/null
meas tran k9_cxb when v(cxb)=$&half fall=1 td=$&t_c9 > /dev/null

* 10 to 90% edges
meas tran k7_cs_edge trig v(cs) val=$&hi fall=1 td=$&t_c7 targ v(cs) val=$&lo fall=1 td=$&t_c7 > /dev/null
meas tran k7_csb_edge trig v(csb) val=$&lo rise=1 td=$&t_c7 targ v(csb) val=$&hi rise=1 td=$&t_c7 > /dev/null
meas tran k7_cx_edge trig v(cx) val=$&lo rise=1 td=$&t_c7 targ v(cx) val=$&hi rise=1 td=$&t_c7 > /dev/null
meas tran k7_cxb_edge trig v(cxb) val=$&hi fall=1 td=$&t_c7 targ v(cxb) val=$&lo fall=1 td=$&t_c7 > /dev/null
meas tran k8_cx_edge trig v(cx) val=$&hi fall=1 td=$&t_c8 targ v(cx) val=$&lo fall=1 td=$&t_c8 > /dev/null
meas tran k8_cxb_edge trig v(cxb) val=$&lo rise=1 td=$&t_c8 targ v(cxb) val=$&hi rise=1 td=$&t_c8 > /dev/null
meas tran k8_cs_edge trig v(cs) val=$&lo rise=1 td=$&t_c8 targ v(cs) val=$&hi rise=1 td=$&t_c8 > /dev/null
meas tran k8_csb_edge trig v(csb) val=$&hi fall=1 td=$&t_c8 targ v(csb) val=$&lo fall=1 td=$&t_c8 > /dev/null
meas tran k9_cs_edge trig v(cs) val=$&hi fall=1 td=$&t_c9 targ v(cs) val=$&lo fall=1 td=$&t_c9 > /dev/null
meas tran k9_csb_edge trig v(csb) val=$&lo rise=1 td=$&t_c9 targ v(csb) val=$&hi rise=1 td=$&t_c9 > /dev/null
meas tran k9_cx_edge trig v(cx) val=$&lo rise=1 td=$&t_c9 targ v(cx) val=$&hi rise=1 td=$&t_c9 > /dev/null
meas tran k9_cxb_edge trig v(cxb) val=$&hi fall=1 td=$&t_c9 targ v(cxb) val=$&lo fall=1 td=$&t_c9 > /dev/null

* straight from cal rising until the clock after its release
let t_calon = 3.5*period
meas tran cal_cs min v(cs) from=$&t_calon to=$&t_c7 > /dev/null
meas tran cal_csb max v(csb) from=$&t_calon to=$&t_c7 > /dev/null
meas tran cal_cx max v(cx) from=$&t_calon to=$&t_c7 > /dev/null
meas tran cal_cxb min v(cxb) from=$&t_calon to=$&t_c7 > /dev/null

let breaks = vector(3)
let breaks[0] = max(k7_cs, k7_csb)
let breaks[1] = max(k8_cx, k8_cxb)
let breaks[2] = max(k9_cs, k9_csb)
let makes = vector(3)
let makes[0] = min(k7_cx, k7_cxb)
let makes[1] = min(k8_cs, k8_csb)
let makes[2] = min(k9_cx, k9_cxb)
let chop_gap = vecmin(makes - breaks)*1e9

let firsts = vector(3)
let firsts[0] = min(k7_cs, k7_csb)
let firsts[1] = min(k8_cx, k8_cxb)
let firsts[2] = min(k9_cs, k9_csb)
let p2ends = vector(3)
let p2ends[0] = k7_p2
let p2ends[1] = k8_p2
let p2ends[2] = k9_p2
let chop_clear = vecmin(firsts - p2ends)*1e9

let lasts = vector(3)
let lasts[0] = max(k7_cx, k7_cxb)
let lasts[1] = max(k8_cs, k8_csb)
let lasts[2] = max(k9_cx, k9_cxb)
let clocks = vector(3)
let clocks[0] = k7_clk
let clocks[1] = k8_clk
let clocks[2] = k9_clk
let samples = vector(3)
let samples[0] = k7_p1e
let samples[1] = k8_p1e
let samples[2] = k9_p1e
let chop_delay = vecmax(lasts - clocks)*1e9
let chop_margin = vecmin(samples - lasts)*1e9

let edges = vector(12)
let edges[0] = k7_cs_edge
let edges[1] = k7_csb_edge
let edges[2] = k7_cx_edge
let edges[3] = k7_cxb_edge
let edges[4] = k8_cx_edge
let edges[5] = k8_cxb_edge
let edges[6] = k8_cs_edge
let edges[7] = k8_csb_edge
let edges[8] = k9_cs_edge
let edges[9] = k9_csb_edge
let edges[10] = k9_cx_edge
let edges[11] = k9_cxb_edge
let chop_edge = vecmax(edges)*1e9

* every chop line's level in its straight state, as a share of the supply
let holds = vector(4)
let holds[0] = cal_cs
let holds[1] = vdd - cal_csb
let holds[2] = vdd - cal_cx
let holds[3] = cal_cxb
let chop_hold = 100*vecmin(holds)/vdd
let chop_straight = 0
if chop_hold > 90
  let chop_straight = 1
end

echo "gap12_ns = $&gap12"
echo "gap21_ns = $&gap21"
echo "early1_ns = $&early1"
echo "early2_ns = $&early2"
echo "window2_ns = $&window2"
echo "riselag_ns = $&riselag"
echo "skew_ns = $&skew"
echo "daclag_ns = $&daclag"
echo "glitch_mv = $&glitch"
echo "buffer_delay_ns = $&buffer"
echo "idd_ua = $&idd"
echo "chop_gap_ns = $&chop_gap"
echo "chop_after_p2_ns = $&chop_clear"
echo "chop_delay_ns = $&chop_delay"
echo "chop_margin_ns = $&chop_margin"
echo "chop_edge_ns = $&chop_edge"
echo "chop_cal_hold_pct = $&chop_hold"
echo "chop_cal_straight = $&chop_straight"
.endc

.end
