stress  device pair voltages at rated drive plus 3 dB
* ----------------------------------------------------------------------------
* stress.sp  pair, junction and substrate voltages through drive and stop
* ----------------------------------------------------------------------------

.param f0       = 2.45e9
.param pav_dbm  = 3
.param amp      = {2*sqrt(2*50*1e-3*pow(10, pav_dbm/10))}
.param code     = 8
.param en_level = 1
.param tstop    = {367.75/f0}
.csparam tstop  = {tstop}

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

* The drive stops a quarter period after a zero crossing of the source, the
* phase at which the stop lifted M2 most at ff_cold (by 0.13 V over a stop at
* a zero crossing). The 150 ns before it bring M2 within a few mV of its
* steady stress at ff_cold.
venv   env    0  pwl(0 1 {tstop} 1 {tstop+1n} 0)
bsrc_p src_p  0  v = v(env)*{amp}*sin(2*pi*{f0}*time)
bsrc_n src_n  0  v = -v(env)*{amp}*sin(2*pi*{f0}*time)
rsrc_p src_p  rfin_p  50
rsrc_n src_n  rfin_n  50
rload  rfout  0       50

xpa    rfin_p rfin_n rfout vbat vdd 0 en trim3 trim2 trim1 trim0 pa

.include $ROOT/cells/pa.spice
.include $ROOT/benches/pa_nodes.inc

* The well currents are saved by the schematic's device names, which the
* merged extraction of the core keeps.
.include $ROOT/benches/pa_wells.inc

.save time v(rfout) v(env) v(xpa.d_p) v(xpa.d_n)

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
let tend = tstop + 10n
tran 1p $&tend 0 2p
write stress.raw
.endc

.end
