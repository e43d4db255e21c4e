ota1 trim range and step over all 64 codes
.include ../circuits/bias.spice
.include ../circuits/ota1.spice
.include ../circuits/trimdac.spice
.include ota1_load.inc
.include ota1_dc.inc

.control
let vos_code = vector(64)
let code = 0
op
let high = @vdd[dc]
set high = "$&high"
setplot const

while code < 64
  let b5 = floor(code/32)
  let b4 = floor((code - 32*b5)/16)
  let b3 = floor((code - 32*b5 - 16*b4)/8)
  let b2 = floor((code - 32*b5 - 16*b4 - 8*b3)/4)
  let b1 = floor((code - 32*b5 - 16*b4 - 8*b3 - 4*b2)/2)
  let b0 = code - 32*b5 - 16*b4 - 8*b3 - 4*b2 - 2*b1
  let level = b5*$high
  alter vt5 dc = $&level
  let level = b4*$high
  alter vt4 dc = $&level
  let level = b3*$high
  alter vt3 dc = $&level
  let level = b2*$high
  alter vt2 dc = $&level
  let level = b1*$high
  alter vt1 dc = $&level
  let level = b0*$high
  alter vt0 dc = $&level
  op
  let vos = v(inp) - v(inn)
  set vos = "$&vos"
  setplot const
  let vos_code[code] = $vos
  let code = code + 1
end
let trim_code = vector(64)
setscale trim_code
wrdata offset.txt vos_code

let span_neg_mv = 1000*(vos_code[0] - vos_code[32])
let span_pos_mv = 1000*(vos_code[32] - vos_code[63])
let step_mv = (span_neg_mv + span_pos_mv)/63
let steps = 1000*(vos_code[0,62] - vos_code[1,63])/step_mv
let max_step_ratio = vecmax(steps)
let min_step_ratio = vecmin(steps)
echo span_neg_mv = $&span_neg_mv
echo span_pos_mv = $&span_pos_mv
echo step_mv = $&step_mv
echo max_step_ratio = $&max_step_ratio
echo min_step_ratio = $&min_step_ratio
.endc
.end
