* dc trim rule, cal high, msb first: keep a bit while the remaining offset is still positive.
* every op opens a new plot, so results leave as strings: $code, $vos_reset.
.control
op
let vos = v(inp) - v(inn)
let high = @vdd[dc]
set vos_reset = "$&vos"
set high = "$&high"
setplot const

alter vcal dc = $high
alter vt5 dc = 0
foreach bit vt5 vt4 vt3 vt2 vt1 vt0
  alter $bit dc = $high
  op
  let vos = v(inp) - v(inn)
  if vos <= 0
    alter $bit dc = 0
  end
  setplot const
end
alter vcal dc = 0

let code = (32*@vt5[dc] + 16*@vt4[dc] + 8*@vt3[dc] + 4*@vt2[dc] + 2*@vt1[dc] + @vt0[dc])/$high
set code = "$&code"
.endc
