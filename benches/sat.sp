sat  saturated output power at rated drive
* ----------------------------------------------------------------------------
* sat.sp  saturated power, gain, match and efficiency
* ----------------------------------------------------------------------------

.param f0      = 2.45e9
.param pav_dbm = 0
.param amp     = {2*sqrt(2*50*1e-3*pow(10, pav_dbm/10))}
.param code    = 8

* ============================================================================
* Supplies and pins
* ============================================================================

vbat   vbat   0  {vbat}
vdd    vdd    0  {vdd}
ven    en     0  {vdd}
vtrim3 trim3  0  {vdd*floor(code/8)}
vtrim2 trim2  0  {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1  0  {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0  0  {vdd*(code-2*floor(code/2))}

* ============================================================================
* Sources and load
* ============================================================================

vsrc_p src_p  0  sin(0 {amp} {f0} 0 0 0)
vsrc_n src_n  0  sin(0 {amp} {f0} 0 0 180)
rsrc_p src_p  rfin_p  50
rsrc_n src_n  rfin_n  50
rload  rfout  0       50

xpa    rfin_p rfin_n rfout vbat vdd 0 en trim3 trim2 trim1 trim0 pa

.include $ROOT/cells/pa.spice

.save time v(src_p) v(src_n) v(rfin_p) v(rfin_n) v(rfout) v(vbat) v(vdd)
.save i(vbat) i(vdd) v(xpa.g1_p) v(xpa.g1_n) v(xpa.d_p) v(xpa.d_n)
.save v(xpa.xcore_p.g3) v(xpa.xcore_n.g3) v(xpa.xcore_p.pk) v(xpa.xcore_n.pk)
.save v(xpa.t_p) v(xpa.t_n) v(xpa.g2) v(xpa.xcore_p.na) v(xpa.xcore_n.na)

* The output power is within 0.001 dB of its 250 ns value from 170 ns on, at
* every corner. The drive is smooth enough for a 3 ps step, which gives
* 0.005 dB more output and 19 mV more drain peak than 2 ps at tt.
.control
tran 1p 180n 150n 3p
set filetype=binary
write sat.raw
.endc

.end
