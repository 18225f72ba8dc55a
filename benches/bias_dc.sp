bias_dc: trim currents, g2 divider and supply currents of pa_bias
* ----------------------------------------------------------------------------
* bias_dc.sp  DC and supply-ramp test of pa_bias
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies and pins
* ============================================================================

vbat   vbat   0  dc {vbat}  pwl(0 0 100n {vbat})
vdd    vdd    0  dc {vdd}   pwl(0 0 100n {vdd})
ven    en     0  dc {vdd}   pwl(0 0 100n {vdd})
vtrim3 trim3  0  dc 0
vtrim2 trim2  0  dc 0
vtrim1 trim1  0  dc 0
vtrim0 trim0  0  dc 0

* outputs held at a mid-range level, ramped with the supply in the transient
vtp    t_p    0  dc 1.5     pwl(0 0 100n 1.5)
vtn    t_n    0  dc 1.5     pwl(0 0 100n 1.5)

* both halves' M2 gates and g2 decoupling
cg2    g2     0  27p

xdut   vbat vdd en trim3 trim2 trim1 trim0 g2 t_p t_n 0  pa_bias

* With en low the mirror nodes float on leakage alone and the operating
* point fails at ff_cold without a shunt, so every node gets 1e15 ohm (fA).
.option rshunt=1e15

.control

* ============================================================================
* Output current against code
* ============================================================================

op
if length(i(vtp)) = 0
  echo "error: operating point failed at the first run"
  quit 1
end
if v(vbat) lt 2
  echo "error: operating point fell back to the ramp start"
  quit 1
end
let supply = v(vdd)
let battery = v(vbat)
set supply = "$&supply"
set battery = "$&battery"

foreach code 0 1 2 4 8 15
  let c = $code
  let level3 = $supply * floor(c/8)
  let level2 = $supply * (floor(c/4) - 2*floor(c/8))
  let level1 = $supply * (floor(c/2) - 2*floor(c/4))
  let level0 = $supply * (c - 2*floor(c/2))
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  op
  if length(i(vtp)) = 0
    echo "error: operating point failed at code $code"
    quit 1
  end
  if abs(v(vbat) - $battery) gt 1m
    echo "error: operating point fell back to the ramp start at code $code"
    quit 1
  end
  let id_p = i(vtp) * 1e6
  let id_n = i(vtn) * 1e6
  echo "id_p_code{$code}_ua = $&id_p"
  echo "id_n_code{$code}_ua = $&id_n"
  set id_code$code = "$&id_p"
  if $code = 8
    set id_p_code8 = "$&id_p"
    set id_n_code8 = "$&id_n"
    let g2_v = v(g2)
    let g2_ratio = v(g2) / v(vbat)
    let idle = -(i(vdd) + i(vbat) + i(vtp) + i(vtn)) * 1e6
    set g2_ratio = "$&g2_ratio"
    echo "g2_v = $&g2_v"
    echo "g2_ratio = $&g2_ratio"
    echo "idle_ua = $&idle"
  end
end

let mismatch = 200 * ($id_p_code8 - $id_n_code8) / ($id_p_code8 + $id_n_code8)
let slope = ($id_code15 - $id_code0) / 15
echo "mismatch_code8_pct = $&mismatch"
echo "trim_slope_ua = $&slope"

* largest departure from the line through codes 0 and 15, in steps
let departure1 = abs($id_code1 - $id_code0 - 1 * slope) / slope
let departure2 = abs($id_code2 - $id_code0 - 2 * slope) / slope
let departure4 = abs($id_code4 - $id_code0 - 4 * slope) / slope
let departure8 = abs($id_code8 - $id_code0 - 8 * slope) / slope
let trim_error = max(max(departure1, departure2), max(departure4, departure8))
echo "trim_error_lsb = $&trim_error"

* ============================================================================
* Compliance at code 8
* ============================================================================

let top = $battery - 0.6
alter vtrim3 dc = $supply
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
alter vtp dc = $&top
alter vtn dc = $&top
op
if length(i(vtp)) = 0
  echo "error: operating point failed at the compliance limit"
  quit 1
end
if abs(v(vbat) - $battery) gt 1m
  echo "error: operating point fell back to the ramp start at the compliance limit"
  quit 1
end
let change_p = 100 * (i(vtp) * 1e6 / $id_p_code8 - 1)
let change_n = 100 * (i(vtn) * 1e6 / $id_n_code8 - 1)
let compliance = change_p
if abs(change_n) gt abs(change_p)
  let compliance = change_n
end
echo "compliance_code8_pct = $&compliance"

* ============================================================================
* Off current
* ============================================================================

* Every trim bit is left on, so that only en holds the bias off.
alter vtp dc = 1.5
alter vtn dc = 1.5
alter vtrim3 dc = $supply
alter vtrim2 dc = $supply
alter vtrim1 dc = $supply
alter vtrim0 dc = $supply
alter ven dc = 0
op
if length(i(vtp)) = 0
  echo "error: operating point failed with en low"
  quit 1
end
if abs(v(vbat) - $battery) gt 1m
  echo "error: operating point fell back to the ramp start with en low"
  quit 1
end

* The divider shares vbat with the mirror, so its current is read from the
* upper resistor itself.
let divider = abs(@n.xdut.xrupper.nr1[ibody]) * 1e6
if length(divider) = 0
  echo "error: no divider current"
  quit 1
end
let off = -(i(vdd) + i(vbat)) * 1e6
let off_no_divider = off - divider
echo "off_ua = $&off"
echo "off_ua_no_divider = $&off_no_divider"

* ============================================================================
* Supply ramp
* ============================================================================

alter ven dc = $supply
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
tran 0.2n 200n
if length(time) = 0
  echo "error: transient failed"
  quit 1
end
let last = time[length(time) - 1]
if last lt 199.9n
  echo "error: transient stopped short"
  quit 1
end
let lag = abs(v(g2) - $g2_ratio * v(vbat))
let g2_lag = vecmax(lag) * 1e3
echo "g2_lag_mv = $&g2_lag"

* bias current 50 ns after the end of the ramp, against its settled value
meas tran id_after_ramp find i(vtp) at=150n
let ramp_id_pct = 100 * id_after_ramp * 1e6 / $id_code0
echo "ramp_id_pct = $&ramp_id_pct"

.endc

.end
