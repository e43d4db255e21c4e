comparator clocked by the non-overlap generator, decision delay and correctness

* 10 uV decisions need a tighter tolerance than 1e-4, which leaves about 100 uV
* of error on the latch nodes and flips some of them
.options reltol=1e-5

.csparam vdd={vdd}
.csparam fclk={fclk}

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vss vss 0 0

* pmos gate loads sit on their own supply, so their channel charge is not
* returned through the measured one
vtg vtg 0 {vdd}

* clock pin, reset and calibration held low
vclk clk_src 0 pulse(0 {vdd} {1/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
rclk clk_src clk 50
rrst rsti vss 1k
rcal cal vss 1k

* differential input steps in mid p2: -1 mV to settle, then 10 uV and then 1 mV with
* signs + + - - + -, so that repeated and changed decisions are both seen
vinp inp_src 0 pwl(0 {vcm-0.5m}
+ {1.75/fclk} {vcm-0.5m} {1.75/fclk+1n} {vcm+5u}
+ {2.75/fclk} {vcm+5u} {2.75/fclk+1n} {vcm+5u}
+ {3.75/fclk} {vcm+5u} {3.75/fclk+1n} {vcm-5u}
+ {4.75/fclk} {vcm-5u} {4.75/fclk+1n} {vcm-5u}
+ {5.75/fclk} {vcm-5u} {5.75/fclk+1n} {vcm+5u}
+ {6.75/fclk} {vcm+5u} {6.75/fclk+1n} {vcm-5u}
+ {7.75/fclk} {vcm-5u} {7.75/fclk+1n} {vcm+0.5m}
+ {8.75/fclk} {vcm+0.5m} {8.75/fclk+1n} {vcm+0.5m}
+ {9.75/fclk} {vcm+0.5m} {9.75/fclk+1n} {vcm-0.5m}
+ {10.75/fclk} {vcm-0.5m} {10.75/fclk+1n} {vcm-0.5m}
+ {11.75/fclk} {vcm-0.5m} {11.75/fclk+1n} {vcm+0.5m}
+ {12.75/fclk} {vcm+0.5m} {12.75/fclk+1n} {vcm-0.5m})
rinp inp_src inp 1k
vinn inn_src 0 pwl(0 {vcm+0.5m}
+ {1.75/fclk} {vcm+0.5m} {1.75/fclk+1n} {vcm-5u}
+ {2.75/fclk} {vcm-5u} {2.75/fclk+1n} {vcm-5u}
+ {3.75/fclk} {vcm-5u} {3.75/fclk+1n} {vcm+5u}
+ {4.75/fclk} {vcm+5u} {4.75/fclk+1n} {vcm+5u}
+ {5.75/fclk} {vcm+5u} {5.75/fclk+1n} {vcm-5u}
+ {6.75/fclk} {vcm-5u} {6.75/fclk+1n} {vcm+5u}
+ {7.75/fclk} {vcm+5u} {7.75/fclk+1n} {vcm-0.5m}
+ {8.75/fclk} {vcm-0.5m} {8.75/fclk+1n} {vcm-0.5m}
+ {9.75/fclk} {vcm-0.5m} {9.75/fclk+1n} {vcm+0.5m}
+ {10.75/fclk} {vcm+0.5m} {10.75/fclk+1n} {vcm+0.5m}
+ {11.75/fclk} {vcm+0.5m} {11.75/fclk+1n} {vcm-0.5m}
+ {12.75/fclk} {vcm-0.5m} {12.75/fclk+1n} {vcm+0.5m})
rinn inn_src inn 1k

xclocks vdd vss clk y yb rsti cal vss p1 p1b p1e p1eb p2 p2b p2e p2eb dp dpb dn dnb rsto rstob calo calob cs csb cx cxb nonoverlap
xdut vddc vss inp inn p1 y yb bs comparator

* decision loads, about 20 fF with the dac gating inside the clock block
xl_y vss y vss vss sg13_lv_nmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xl_yb vss yb vss vss sg13_lv_nmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
cw_y y vss 5f
cw_yb yb vss 5f
cbs bs vss 20f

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
save clk p1 bs inp inn i(vddc) i(vinp) i(vinn)
let period = 1/fclk
let stop = 13.6*period
tran 0.1n $&stop 0 0.2n
let half = vdd/2

* decision k is taken at the clock rise at k periods and read just before the next.
* delay counts only decisions that move bs. inner measures go to /dev/null.
compose want values 0 0 1 1 0 0 1 0 1 1 0 0 1 0
compose moves values 0 0 1 0 1 0 1 1 1 0 1 0 1 1
let delay = vector(14)*0
let resolve = vector(14)*0
let right = vector(14)*0
let k = 2
while k < 14
  let t_from = (k - 0.25)*period
  let t_read = (k + 0.45)*period
  meas tran bs_read find v(bs) at=$&t_read > /dev/null
  let right[k] = want[k] eq (bs_read gt half)
  if moves[k] > 0
    meas tran clk_up when v(clk)=$&half rise=1 td=$&t_from > /dev/null
    meas tran p1_up when v(p1)=$&half rise=1 td=$&t_from > /dev/null
    meas tran bs_edge when v(bs)=$&half cross=1 td=$&t_from > /dev/null
    let delay[k] = bs_edge - clk_up
    let resolve[k] = bs_edge - p1_up
  end
  let k = k + 1
end

let delay_small = vecmax(delay[2,7])*1e9
let delay_large = vecmax(delay[8,13])*1e9
let resolve_large = vecmax(resolve[8,13])*1e9
let correct = mean(right[2,13])*12
let total = 12

* kickback charge into each input through the clock rise of decision 8
let t_kick = 8*period - 2n
let t_kicke = 8*period + 60n
meas tran q_inp integ i(vinp) from=$&t_kick to=$&t_kicke > /dev/null
meas tran q_inn integ i(vinn) from=$&t_kick to=$&t_kicke > /dev/null
let kick = abs(q_inp)*1e15
if abs(q_inn) > abs(q_inp)
  let kick = abs(q_inn)*1e15
end

let t_avg = 2*period
let t_avge = 13*period
meas tran idd_avg avg i(vddc) from=$&t_avg to=$&t_avge > /dev/null
let idd = -idd_avg*1e6

echo "delay_10uv_ns = $&delay_small"
echo "delay_1mv_ns = $&delay_large"
echo "resolve_1mv_ns = $&resolve_large"
echo "correct_decisions = $&correct"
echo "total_decisions = $&total"
echo "kick_fc = $&kick"
echo "idd_ua = $&idd"
.endc

.end
