* captap trim_sweep: trim codes 0 to 31 of taps of 16, 79 and 156 units

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

* latch held open, current through the cal switch
vclk clk 0 0
vd d 0 0
vcal cal 0 {vdd}

* trim lines through the bridge resistance
vt0 tl0 0 0
vt1 tl1 0 0
vt2 tl2 0 0
vt3 tl3 0 0
vt4 tl4 0 0
rt0 tl0 t0 2k
rt1 tl1 t1 2k
rt2 tl2 t2 2k
rt3 tl3 t3 2k
rt4 tl4 t4 2k

vsum sum 0 {vdd/3}
vical16 ical16 0 {vdd/3}
vical79 ical79 0 {vdd/3}
vical156 ical156 0 {vdd/3}
xtap16 vdd 0 vbp vbpc clk d cal t0 t1 t2 t3 t4 sum sum ical16 tap units=16
xtap79 vdd 0 vbp vbpc clk d cal t0 t1 t2 t3 t4 sum sum ical79 tap units=79
xtap156 vdd 0 vbp vbpc clk d cal t0 t1 t2 t3 t4 sum sum ical156 tap units=156

.control
op
let supply = v(vdd)
set supply = "$&supply"
setplot const
let cur16 = vector(32)
let cur79 = vector(32)
let cur156 = vector(32)
let code = 0
while code < 32
  let level = (code % 2) * $supply
  alter vt0 dc = $&level
  let level = (floor(code/2) % 2) * $supply
  alter vt1 dc = $&level
  let level = (floor(code/4) % 2) * $supply
  alter vt2 dc = $&level
  let level = (floor(code/8) % 2) * $supply
  alter vt3 dc = $&level
  let level = (floor(code/16) % 2) * $supply
  alter vt4 dc = $&level
  op
  set i16 = "$&i(vical16)"
  set i79 = "$&i(vical79)"
  set i156 = "$&i(vical156)"
  setplot const
  let cur16[code] = abs($i16)
  let cur79[code] = abs($i79)
  let cur156[code] = abs($i156)
  let code = code + 1
end

let step16 = 100 * (cur16[1,31] - cur16[0,30]) / cur16[16]
let step79 = 100 * (cur79[1,31] - cur79[0,30]) / cur79[16]
let step156 = 100 * (cur156[1,31] - cur156[0,30]) / cur156[16]
let step_min_pct = min(vecmin(step16), min(vecmin(step79), vecmin(step156)))
let step_max_pct = max(vecmax(step16), max(vecmax(step79), vecmax(step156)))
let error16 = abs(cur16[16] / 8u - 1)
let error79 = abs(cur79[16] / 39.5u - 1)
let error156 = abs(cur156[16] / 78u - 1)
let code16_error_pct = 100 * max(error16, max(error79, error156))
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
echo "code16_error_pct = $&code16_error_pct"
.endc
.end
