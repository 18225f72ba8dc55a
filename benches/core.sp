core stack, tank and balun under full-swing drive
* ----------------------------------------------------------------------------
* core.sp  both stack halves, tank and balun into 50 ohm
* ----------------------------------------------------------------------------

.include $ROOT/benches/g2_standin.inc

.param f0      = 2.45e9
.param period  = {1/f0}
.param edge    = 30p
.param drive   = {vdd}
.param idet    = 498u

* ============================================================================
* Supplies and bias stand-ins
* ============================================================================

vbat  vb    0     dc {vbat}
vg2   g2s   0     dc {g2ratio*vbat}
rg2   g2s   g2    {g2_thevenin}
idp   vb    t_p   dc {idet}
idn   vb    t_n   dc {idet}

* ============================================================================
* Drive
* ============================================================================

vdp   g1sp  0     pulse(0 {drive} 0 {edge} {edge} {period/2-edge} {period})
vdn   g1sn  0     pulse(0 {drive} {period/2} {edge} {edge} {period/2-edge} {period})
rdp   g1sp  g1p   5
rdn   g1sn  g1n   5

* ============================================================================
* Stack halves, tank and balun
* ============================================================================

xcp   g1p   g2    t_p   d_p   nb_p  0     pa_core
xcn   g1n   g2    t_n   d_n   nb_n  0     pa_core
xtank nb_p  nb_n  pa_tank
vip   d_p   db_p  0
vin   d_n   db_n  0
xbal  db_p  db_n  rfout vb    0     pa_balun
rload rfout 0     50

* ============================================================================
* Threshold replica
* ============================================================================

* one M3 unit at 100 nA per square sets the threshold for the overdrive figure
ivt   vb    vt    dc {100n*20/0.45}
xvt   vt    vt    0     0     sg13_hv_nmos  w=20u  l=0.45u  ng=4  m=1


.control
save v(g1p) v(g1n) v(g2) v(d_p) v(d_n) v(nb_p) v(nb_n) v(rfout) v(vb) i(vbat) i(vip) i(vin) i(l.xtank.lt)
save v(xcp.na) v(xcp.g3) v(xcp.pk) v(xcp.mid) v(t_p) v(xcn.na) v(xcn.g3) v(xcn.pk) v(xcn.mid) v(t_n)
save v(vt)

* ============================================================================
* Idle, no drive
* ============================================================================

* The idle point is solved before the transient, because an op after it
* converged to a non-physical state.
op
let na_idle_v = v(xcp.na)
let g3_idle_v = v(xcp.g3)
let pk_idle_v = v(xcp.pk)
let idle_ma = -1000*i(vbat)
echo "na_idle_v = $&na_idle_v"
echo "g3_idle_v = $&g3_idle_v"
echo "pk_idle_v = $&pk_idle_v"
echo "idle_ma = $&idle_ma"
reset

* ============================================================================
* Drive into 50 ohm
* ============================================================================

tran 2p 80n 0 2p

* ============================================================================
* Power over the last 20 cycles
* ============================================================================

let period = 1/2.45e9
let w = 2*pi/period
let t2 = 80n
let t1 = t2 - 20*period
let span = t2 - t1
let ppow = -i(vbat)*v(vb)
meas tran pdc avg ppow from=$&t1 to=$&t2
let cosine = v(rfout)*cos(w*time)
let sine = v(rfout)*sin(w*time)
meas tran oc integ cosine from=$&t1 to=$&t2
meas tran os integ sine from=$&t1 to=$&t2
let pout = ((2*oc/span)^2 + (2*os/span)^2)/100
let pdrain = v(d_p)*i(vip) + v(d_n)*i(vin)
meas tran pnet avg pdrain from=$&t1 to=$&t2
let ptankv = (v(nb_p)-v(nb_n))*i(l.xtank.lt)
meas tran ptank avg ptankv from=$&t1 to=$&t2
let pout_dbm = 10*log10(pout/1e-3)
let drain_eff_pct = 100*pout/pdc
let pdc_mw = 1000*pdc
let balun_in_mw = 1000*(pdc + pnet)
let tank_mw = 1000*ptank
echo "pout_dbm = $&pout_dbm"
echo "drain_eff_pct = $&drain_eff_pct"
echo "pdc_mw = $&pdc_mw"
echo "balun_in_mw = $&balun_in_mw"
echo "tank_mw = $&tank_mw"

* ============================================================================
* Drain peaks and bias levels
* ============================================================================

meas tran d_peak_p_v max v(d_p) from=$&t1 to=$&t2
meas tran d_peak_n_v max v(d_n) from=$&t1 to=$&t2
meas tran d_min_v min v(d_p) from=$&t1 to=$&t2
meas tran nap max v(xcp.na) from=$&t1 to=$&t2
meas tran nan max v(xcn.na) from=$&t1 to=$&t2
let na_max_v = (nap + nan + abs(nap - nan))/2
meas tran g3_mean_v avg v(xcp.g3) from=$&t1 to=$&t2
meas tran pk_mean_v avg v(xcp.pk) from=$&t1 to=$&t2
meas tran t_mean_v avg v(t_p) from=$&t1 to=$&t2
meas tran g2_mean_v avg v(g2) from=$&t1 to=$&t2
echo "d_peak_p_v = $&d_peak_p_v"
echo "d_peak_n_v = $&d_peak_n_v"
echo "na_max_v = $&na_max_v"
echo "g3_mean_v = $&g3_mean_v"
echo "pk_mean_v = $&pk_mean_v"
echo "t_mean_v = $&t_mean_v"

* ============================================================================
* Overdrive of M3 at the drain trough
* ============================================================================

let vovp = v(xcp.g3) - v(nb_p) - v(vt)
let vovn = v(xcn.g3) - v(nb_n) - v(vt)
meas tran troughp min_at v(d_p) from=$&t1 to=$&t2
meas tran troughn min_at v(d_n) from=$&t1 to=$&t2
meas tran m3vp find vovp at=$&troughp
meas tran m3vn find vovn at=$&troughn
meas tran m3_vth_v avg v(vt) from=$&t1 to=$&t2
let m3_trough_vov_v = (m3vp + m3vn - abs(m3vp - m3vn))/2
echo "m3_trough_vov_v = $&m3_trough_vov_v"

* ============================================================================
* Pair voltages of every device
* ============================================================================

* pointwise maximum of magnitudes, built one pair at a time
let m2p = abs(v(nb_p)-v(xcp.na))
let x = abs(v(g2)-v(xcp.na))
let m2p = (m2p + x + abs(m2p - x))/2
let x = abs(v(nb_p)-v(g2))
let m2p = (m2p + x + abs(m2p - x))/2
let m3p = abs(v(d_p)-v(nb_p))
let x = abs(v(xcp.g3)-v(nb_p))
let m3p = (m3p + x + abs(m3p - x))/2
let x = abs(v(d_p)-v(xcp.g3))
let m3p = (m3p + x + abs(m3p - x))/2
let detp = abs(v(d_p)-v(xcp.mid))
let x = abs(v(xcp.mid)-v(xcp.pk))
let detp = (detp + x + abs(detp - x))/2
let m2n = abs(v(nb_n)-v(xcn.na))
let x = abs(v(g2)-v(xcn.na))
let m2n = (m2n + x + abs(m2n - x))/2
let x = abs(v(nb_n)-v(g2))
let m2n = (m2n + x + abs(m2n - x))/2
let m3n = abs(v(d_n)-v(nb_n))
let x = abs(v(xcn.g3)-v(nb_n))
let m3n = (m3n + x + abs(m3n - x))/2
let x = abs(v(d_n)-v(xcn.g3))
let m3n = (m3n + x + abs(m3n - x))/2
let detn = abs(v(d_n)-v(xcn.mid))
let x = abs(v(xcn.mid)-v(xcn.pk))
let detn = (detn + x + abs(detn - x))/2
let m1p = abs(v(xcp.na))
let x = abs(v(g1p))
let m1p = (m1p + x + abs(m1p - x))/2
let x = abs(v(g1p)-v(xcp.na))
let m1p = (m1p + x + abs(m1p - x))/2
let m1n = abs(v(xcn.na))
let x = abs(v(g1n))
let m1n = (m1n + x + abs(m1n - x))/2
let x = abs(v(g1n)-v(xcn.na))
let m1n = (m1n + x + abs(m1n - x))/2
meas tran m2pm max m2p from=$&t1 to=$&t2
meas tran m2nm max m2n from=$&t1 to=$&t2
meas tran m3pm max m3p from=$&t1 to=$&t2
meas tran m3nm max m3n from=$&t1 to=$&t2
meas tran detpm max detp from=$&t1 to=$&t2
meas tran detnm max detn from=$&t1 to=$&t2
meas tran m1pm max m1p from=$&t1 to=$&t2
meas tran m1nm max m1n from=$&t1 to=$&t2
let m2_max_v = (m2pm + m2nm + abs(m2pm - m2nm))/2
let m3_max_v = (m3pm + m3nm + abs(m3pm - m3nm))/2
let det_max_v = (detpm + detnm + abs(detpm - detnm))/2
let hv_max_v = (m2_max_v + m3_max_v + abs(m2_max_v - m3_max_v))/2
let hv_max_v = (hv_max_v + det_max_v + abs(hv_max_v - det_max_v))/2
let lv_max_v = (m1pm + m1nm + abs(m1pm - m1nm))/2
echo "m2_max_v = $&m2_max_v"
echo "m3_max_v = $&m3_max_v"
echo "det_max_v = $&det_max_v"
echo "hv_max_v = $&hv_max_v"
echo "lv_max_v = $&lv_max_v"

* ============================================================================
* Detector forward drops at the drain peak
* ============================================================================

* source to well of each detector device, the well being on its pk side
let fwd1 = v(d_p) - v(xcp.mid)
let fwd2 = v(xcp.mid) - v(xcp.pk)
meas tran peakp max_at v(d_p) from=$&t1 to=$&t2
meas tran det1_fwd_v find fwd1 at=$&peakp
meas tran det2_fwd_v find fwd2 at=$&peakp
echo "det1_fwd_v = $&det1_fwd_v"
echo "det2_fwd_v = $&det2_fwd_v"

* ============================================================================
* Settling of g3
* ============================================================================

* three 10-cycle means of g3, 10 ns apart, give the closed-loop time constant
let ta = 50n
let tb = ta + 10*period
let tc = 60n
let td = tc + 10*period
let te = 70n
let tf = te + 10*period
meas tran g3a avg v(xcp.g3) from=$&ta to=$&tb
meas tran g3b avg v(xcp.g3) from=$&tc to=$&td
meas tran g3c avg v(xcp.g3) from=$&te to=$&tf
let ratio = (g3b - g3a)/(g3c - g3b)
if ratio > 1
  let g3_tau_ns = 10/ln(ratio)
  echo "g3_tau_ns = $&g3_tau_ns"
else
  echo "g3 drift not monotonic, no time constant"
end
let g3_drift_v = g3c - g3b
echo "g3_drift_v = $&g3_drift_v"

.endc

.end
