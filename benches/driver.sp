driver bench of one half, input match and chain into M1
* ----------------------------------------------------------------------------
* driver.sp  input match and driver of one half into M1
* ----------------------------------------------------------------------------

.param drive  = 1
.param enable = 1

* ============================================================================
* Supplies and source
* ============================================================================

vdd      vdd    0      {vdd}
ven      en     0      {enable*vdd}

* 0 dBm available from 50 ohm is 0.632 V of EMF amplitude
vsrc     src    0      sin(0 {0.632*drive} 2.45g)
rsrc     src    rfin   50

* ============================================================================
* Match, driver and M1
* ============================================================================

xmatch   rfin   gate   0      pa_input_match
xdrv     gate   g1     en     vdd    0      pa_driver
xm1      na     g1     0      0      sg13_lv_nmos  w=10u  l=0.13u  ng=2  m=100
rna      na     0      2
xwire    g1     0      cparasitic  c=50f

* ============================================================================
* Threshold probe
* ============================================================================

* A second driver on its own supply, with its gate swept, gives the first
* inverter's threshold without adding to the current of the main one.
vddp     vddp   0      {vdd}
vtrip    probe  0      0.3
xprobe   probe  g1p    en     vddp   0      pa_driver
xwirep   g1p    0      cparasitic  c=50f

.control
save v(src) v(rfin) v(gate) v(g1) v(en) v(vdd) i(vdd)
save v(xdrv.bias) v(xdrv.out1) v(xdrv.out2) v(xdrv.nand) v(xdrv.stack)
save v(probe) v(xprobe.out1) v(xprobe.bias) i(vtrip)

let f0     = 2.45e9
let w      = 2*pi*f0
let cycles = 49
let window = 20
let t2     = cycles/f0
let t1     = (cycles - window)/f0
let span   = t2 - t1
let failed = 0

* ============================================================================
* Rated drive
* ============================================================================

tran 2p $&t2 0 2p

let vddv   = v(vdd)[0]
let last   = length(time) - 1
let inside = time ge t1
let iport  = (v(src) - v(rfin))/50
let vpc    = integ(inside*v(rfin)*cos(w*time))
let vps    = integ(inside*v(rfin)*sin(w*time))
let ipc    = integ(inside*iport*cos(w*time))
let ips    = integ(inside*iport*sin(w*time))
let vgc    = integ(inside*v(gate)*cos(w*time))
let vgs    = integ(inside*v(gate)*sin(w*time))
let ontime = integ(inside*(v(g1) gt vddv/2))
let energy = integ(inside*v(vdd)*(-i(vdd)))

* forward and reflected waves at the port
let fwd_c  = vpc[last] + 50*ipc[last]
let fwd_s  = vps[last] + 50*ips[last]
let ref_c  = vpc[last] - 50*ipc[last]
let ref_s  = vps[last] - 50*ips[last]

let rl_in_db     = -10*log10((ref_c^2 + ref_s^2)/(fwd_c^2 + fwd_s^2))
let gate_amp_v   = 2*sqrt(vgc[last]^2 + vgs[last]^2)/span
let g1_duty_pct  = 100*ontime[last]/span
let drv_power_mw = 1000*energy[last]/span
print rl_in_db gate_amp_v g1_duty_pct drv_power_mw

* g1 edges
let low        = 0.1*vddv
let high       = 0.9*vddv
let rise_start = 1e99
let rise_end   = 1e99
let fall_start = 1e99
let fall_end   = 1e99
meas tran rise_start when v(g1)=$&low  rise=1 from=$&t1
meas tran rise_end   when v(g1)=$&high rise=1 from=$&rise_start
meas tran fall_start when v(g1)=$&high fall=1 from=$&rise_end
meas tran fall_end   when v(g1)=$&low  fall=1 from=$&fall_start
if rise_start > 1 | rise_end > 1 | fall_start > 1 | fall_end > 1
  echo error: g1 has no full-swing edge in the window
  let failed = 1
else
  let g1_rise_ps = 1e12*(rise_end - rise_start)
  let g1_fall_ps = 1e12*(fall_end - fall_start)
  print g1_rise_ps g1_fall_ps
end

* first inverter pairs
let g    = v(gate)
let o    = v(xdrv.out1)
let most = vecmax(abs(g))
let pair = vecmax(abs(vddv - g))
let most = (most + pair + abs(most - pair))/2
let pair = vecmax(abs(g - o))
let most = (most + pair + abs(most - pair))/2
let pair = vecmax(abs(o))
let most = (most + pair + abs(most - pair))/2
let pair = vecmax(abs(vddv - o))
let fi_max_v      = (most + pair + abs(most - pair))/2
let fi_gate_min_v = vecmin(g)
let fi_gate_max_v = vecmax(g)
print fi_max_v fi_gate_min_v fi_gate_max_v

* ============================================================================
* Threshold of the first inverter
* ============================================================================

dc vtrip 0.3 0.9 0.5m

let threshold_v = 1e99
meas dc threshold_v when v(xprobe.out1)=v(probe)
if threshold_v > 1
  echo error: no threshold found for the first inverter
  let failed = 1
else
  let bias_v          = v(xdrv.bias)[0]
  let bias_offset_mv  = 1000*(threshold_v - bias_v)
  let termination_ohm = (v(probe)[0] - v(xprobe.bias)[0])/(-i(vtrip)[0])
  print bias_v bias_offset_mv termination_ohm
end

* ============================================================================
* Rated drive plus 3 dB
* ============================================================================

alterparam drive = 1.41421
reset
tran 2p $&t2 0 2p

let vddv = v(vdd)[0]
let g    = v(gate)
let o    = v(xdrv.out1)
let most = vecmax(abs(g))
let pair = vecmax(abs(vddv - g))
let most = (most + pair + abs(most - pair))/2
let pair = vecmax(abs(g - o))
let most = (most + pair + abs(most - pair))/2
let pair = vecmax(abs(o))
let most = (most + pair + abs(most - pair))/2
let pair = vecmax(abs(vddv - o))
let fi_max_v_3db      = (most + pair + abs(most - pair))/2
let fi_gate_min_v_3db = vecmin(g)
let fi_gate_max_v_3db = vecmax(g)

* chain pairs, second inverter, enable gate and last inverter
let a    = v(xdrv.out1)
let b    = v(xdrv.out2)
let c    = v(xdrv.nand)
let s    = v(xdrv.stack)
let e    = v(en)
let d    = v(g1)
let most = vecmax(abs(a))
let pair = vecmax(abs(vddv - a))
let most = (most + pair + abs(most - pair))/2
let pair = vecmax(abs(a - b))
let most = (most + pair + abs(most - pair))/2
let pair = vecmax(abs(b))
let most = (most + pair + abs(most - pair))/2
let pair = vecmax(abs(vddv - b))
let most = (most + pair + abs(most - pair))/2
let pair = vecmax(abs(b - c))
let most = (most + pair + abs(most - pair))/2
let pair = vecmax(abs(vddv - c))
let most = (most + pair + abs(most - pair))/2
let pair = vecmax(abs(vddv - e))
let most = (most + pair + abs(most - pair))/2
let pair = vecmax(abs(e - c))
let most = (most + pair + abs(most - pair))/2
let pair = vecmax(abs(e - s))
let most = (most + pair + abs(most - pair))/2
let pair = vecmax(abs(c - s))
let most = (most + pair + abs(most - pair))/2
let pair = vecmax(abs(b - s))
let most = (most + pair + abs(most - pair))/2
let pair = vecmax(abs(s))
let most = (most + pair + abs(most - pair))/2
let pair = vecmax(abs(c))
let most = (most + pair + abs(most - pair))/2
let pair = vecmax(abs(c - d))
let most = (most + pair + abs(most - pair))/2
let pair = vecmax(abs(d))
let most = (most + pair + abs(most - pair))/2
let pair = vecmax(abs(vddv - d))
let chain_max_v_3db = (most + pair + abs(most - pair))/2
print fi_max_v_3db fi_gate_min_v_3db fi_gate_max_v_3db chain_max_v_3db

* ============================================================================
* Idle, no drive
* ============================================================================

alterparam drive = 0
reset
tran 2p 10n 0 2p

let last      = length(time) - 1
let inside    = time ge 5n
let charge    = integ(inside*(-i(vdd)))
let idle_ma   = 1000*charge[last]/5n
let g1_idle_v = v(g1)[last]
print idle_ma g1_idle_v

* ============================================================================
* Off, en = 0
* ============================================================================

alterparam enable = 0
reset
tran 2p 10n 0 2p

let last     = length(time) - 1
let inside   = time ge 5n
let charge   = integ(inside*(-i(vdd)))
let off_ua   = 1e6*charge[last]/5n
let g1_off_v = v(g1)[last]
print off_ua g1_off_v

if failed > 0
  echo error: a measurement of this run failed
end
.endc

.end
