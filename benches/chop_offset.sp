ota1 chopped-mode offset and the charge of each chopper swap
.include ../circuits/bias.spice
.include ../circuits/ota1.spice
.include ../circuits/trimdac.spice

.param period={1/fclk}
vperiod clock 0 {period}

vdd vdd 0 {vdd}
vcm vcmsrc 0 {vcm}
rcm vcmsrc vcm 50
xbias vdd 0 vcmi1 vcmi2 ib1 ib1c ib2 bias
xd2 ib2 ib2 0 0 sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdut vdd 0 inp inn outp outn xp xn cmg vcm ib1 ib1c cs csb cx cxb ota1
xdac vdd 0 cmg xp xn t5 t4 t3 t2 t1 t0 cal trimdac

* trim code, reset 100000
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vcal cal 0 0

* chopper phases, straight at dc. the transient swaps to crossed early in p1 of clock 1 and
* back in clock 3, with both phases low for 3 ns at each change
vcs csd 0 dc {vdd} pwl(0 {vdd} {period+20n} {vdd} {period+21n} 0 {3*period+24n} 0 {3*period+25n} {vdd})
vcsb csbd 0 dc 0 pwl(0 0 {period+20n} 0 {period+21n} {vdd} {3*period+24n} {vdd} {3*period+25n} 0)
vcx cxd 0 dc 0 pwl(0 0 {period+24n} 0 {period+25n} {vdd} {3*period+20n} {vdd} {3*period+21n} 0)
vcxb cxbd 0 dc {vdd} pwl(0 {vdd} {period+24n} {vdd} {period+25n} 0 {3*period+20n} 0 {3*period+21n} {vdd})
rcs csd cs 50
rcsb csbd csb 50
rcx cxd cx 50
rcxb cxbd cxb 50

* dc servo as in the trim benches. it holds the summing nodes at the offset for every
* operating point and lets go 1.5 ns into the transient
.model fixture sw(vt=0.5 vh=0.1 ron=100 roff=1e13)
vhold servo 0 dc 1 pwl(0 1 1n 1 2n 0)
eerr err 0 outp outn 1
rservo err hold 1meg
cservo hold 0 1
esp inpsrc 0 value={v(vcmi1) - v(hold)/2}
esn innsrc 0 value={v(vcmi1) + v(hold)/2}
rip inpsrc inpr 1k
rin innsrc innr 1k
sip inpr inp servo 0 fixture
sin innr inn servo 0 fixture

* first integrator around the ota: ci1 from each output to the opposite summing node, cs1
* with its bottom plate at vcm (no input, no dac) and its top plate switched on the early
* phases, cs2a and wire on the outputs
xci1p inn outp cap_cmim w=51.6u l=51.6u
xci1n inp outn cap_cmim w=51.6u l=51.6u
xcs1p vcm topp cap_cmim w=25.8u l=25.8u
xcs1n vcm topn cap_cmim w=25.8u l=25.8u
vp1e p1e 0 pulse(1 0 {period/2-6n} 1n 1n {period/2+7n} {period})
vp2e p2e 0 pulse(0 1 {period/2+2n} 1n 1n {period/2-9n} {period})
stpc topp vcmi1 p1e 0 fixture
stnc topn vcmi1 p1e 0 fixture
stps topp inn p2e 0 fixture
stns topn inp p2e 0 fixture
xcs2p outp 0 cap_cmim w=16.3u l=16.3u
xcs2n outn 0 cap_cmim w=16.3u l=16.3u
cwop outp 0 50f
cwon outn 0 50f
cwsp inp 0 20f
cwsn inn 0 20f

* ci1 and cs1 alone, for their ratio at this corner
xci1 ci1drv 0 cap_cmim w=51.6u l=51.6u
xcs1 cs1drv 0 cap_cmim w=25.8u l=25.8u
vci1 ci1drv 0 dc 0 ac 1
vcs1 cs1drv 0 dc 0 ac 1

.include ota1_search.inc

.control
echo code = $code

* dc offset in each chopper state at the trimmed code
op
let vos = 1000*(v(inp) - v(inn))
set straight = "$&vos"
setplot const
alter vcs dc = 0
alter vcsb dc = $high
alter vcx dc = $high
alter vcxb dc = 0
op
let vos = 1000*(v(inp) - v(inn))
set swapped = "$&vos"
setplot const
alter vcs dc = $high
alter vcsb dc = 0
alter vcx dc = 0
alter vcxb dc = $high
let offset_straight_mv = $straight
let offset_swapped_mv = $swapped
let chop_offset_dc_mv = (offset_straight_mv + offset_swapped_mv)/2
echo offset_straight_mv = $&offset_straight_mv
echo offset_swapped_mv = $&offset_swapped_mv
echo chop_offset_dc_mv = $&chop_offset_dc_mv

* ci1 and its ratio to cs1
ac lin 1 1meg 1meg
let ci1 = -imag(vci1#branch)/(2*pi*1e6)
let ratio = imag(vci1#branch)/imag(vcs1#branch)
set ci1 = "$&ci1"
set ratio = "$&ratio"
setplot const

* one swap each way at the trimmed code. x1 is read at the end of every p2, and the swap
* step is the change over the clock of the swap less the change over the next clock, which
* integrates the offset of the new state
let period = @vperiod[dc]
let stop = 5*period + 1n
let clock1 = period
let clock2 = 2*period
let clock3 = 3*period
let clock4 = 4*period
let clock5 = 5*period
save outp outn inp inn
tran 0.5n $&stop
let x1 = v(outp) - v(outn)
meas tran x1_clock1 find x1 at=$&clock1
meas tran x1_clock2 find x1 at=$&clock2
meas tran x1_clock3 find x1 at=$&clock3
meas tran x1_clock4 find x1 at=$&clock4
meas tran x1_clock5 find x1 at=$&clock5
let step_out = (x1_clock2 - x1_clock1) - (x1_clock3 - x1_clock2)
let step_back = (x1_clock4 - x1_clock3) - (x1_clock5 - x1_clock4)
set step_out = "$&step_out"
set step_back = "$&step_back"
setplot const

* a step s in x1 is what an input of -s*ci1/cs1 (offset sign) gives in one clock, and each
* swap recurs every 32 clocks. the charge printed is s*ci1, differential
let swap_charge_out_fc = 1e15*$step_out*$ci1
let swap_charge_back_fc = 1e15*$step_back*$ci1
let swap_offset_mv = -1000*($step_out + $step_back)/2*$ratio/32
let chop_offset_mv = chop_offset_dc_mv + swap_offset_mv
echo ci1_over_cs1 = $ratio
echo swap_charge_out_fc = $&swap_charge_out_fc
echo swap_charge_back_fc = $&swap_charge_back_fc
echo swap_offset_mv = $&swap_offset_mv
echo chop_offset_mv = $&chop_offset_mv

* suppression at the ends of the trim range, where the straight offset is large. a fresh
* operating point there found a wrong solution of the servo loop at ff_hot, so bit 5 is
* swept from the reset code's neighbour to the end code and the last point is read.
let suppression_db = 1000
foreach level 0 $high
  foreach bit vt4 vt3 vt2 vt1 vt0
    alter $bit dc = $level
  end
  if $level = 0
    dc vt5 $high 0 -0.05
  else
    dc vt5 0 $high 0.05
  end
  let vos = 1000*(v(inp) - v(inn))
  let last = vos[length(vos) - 1]
  set straight = "$&last"
  setplot const
  alter vcs dc = 0
  alter vcsb dc = $high
  alter vcx dc = $high
  alter vcxb dc = 0
  if $level = 0
    dc vt5 $high 0 -0.05
  else
    dc vt5 0 $high 0.05
  end
  let vos = 1000*(v(inp) - v(inn))
  let last = vos[length(vos) - 1]
  set swapped = "$&last"
  setplot const
  alter vcs dc = $high
  alter vcsb dc = 0
  alter vcx dc = 0
  alter vcxb dc = $high
  let chopped = ($straight + $swapped)/2
  let ratio_db = 20*log10(abs($straight)/max(abs(chopped), 1e-9))
  if $level = 0
    echo straight_000000_mv = $straight
    echo chopped_000000_mv = $&chopped
    echo suppression_000000_db = $&ratio_db
  else
    echo straight_111111_mv = $straight
    echo chopped_111111_mv = $&chopped
    echo suppression_111111_db = $&ratio_db
  end
  let suppression_db = min(suppression_db, ratio_db)
end
echo suppression_db = $&suppression_db
.endc
.end
