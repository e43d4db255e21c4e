non-overlap clock generator, phases, gaps, skew and supply current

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
vcal cal_src 0 pwl(0 0 {3.5/fclk} 0 {3.5/fclk+1n} {vdd})
rcal cal_src cal 1k

xdut vdd vss clk y yb rsti cal p1 p1b p1e p1eb p2 p2b p2e p2eb dp dpb dn dnb rsto rstob calo calob nonoverlap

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

.control
save clk y p1 p1b p1e p1eb p2 p2b p2e p2eb dp dpb dn dnb rsto rstob calo calob i(vdd)
let period = 1/fclk
let stop = 5.3*period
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
.endc

.end
