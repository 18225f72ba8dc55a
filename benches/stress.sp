stress  device pair voltages at rated drive plus 3 dB
* ----------------------------------------------------------------------------
* stress.sp  pair and junction voltages of every device
* ----------------------------------------------------------------------------

.param f0       = 2.45e9
.param pav_dbm  = 3
.param amp      = {2*sqrt(2*50*1e-3*pow(10, pav_dbm/10))}
.param code     = 8
.param en_level = 1

* ============================================================================
* Supplies and pins
* ============================================================================

vbat   vbat   0  {vbat}
vdd    vdd    0  {vdd}
ven    en     0  {vdd*en_level}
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
.include $ROOT/benches/pa_nodes.inc

.save time v(rfout) v(xpa.d_p) v(xpa.d_n)

* ============================================================================
* Runs
* ============================================================================

* The undriven operating points stand for a long idle: na charges through
* M2's leakage far longer than any transient here could show.
.control
set filetype=binary
op
write idle_en1.raw
alterparam en_level = 0
reset
op
write idle_en0.raw
alterparam en_level = 1
reset
tran 1p 250n 0 2p
write stress.raw
.endc

.end
