startup  supply ramp followed by an RF burst
* ----------------------------------------------------------------------------
* startup.sp  settling and stress through ramp and burst
* ----------------------------------------------------------------------------

.param f0      = 2.45e9
.param pav_dbm = 0
.param amp     = {2*sqrt(2*50*1e-3*pow(10, pav_dbm/10))}
.param code    = 8
.param tramp   = 100n
.param ton     = 100n
.param toff    = 300n
.param tback   = 350n
.param up      = 0

* ============================================================================
* Supplies and pins
* ============================================================================

vbat   vbat   0  pwl(0 {up*vbat} {tramp} {vbat})
vdd    vdd    0  pwl(0 {up*vdd} {tramp} {vdd})
ven    en     0  pwl(0 {up*vdd} {tramp} {vdd})
vtrim3 trim3  0  pwl(0 {up*vdd*floor(code/8)} {tramp} {vdd*floor(code/8)})
vtrim2 trim2  0  pwl(0 {up*vdd*(floor(code/4)-2*floor(code/8))} {tramp} {vdd*(floor(code/4)-2*floor(code/8))})
vtrim1 trim1  0  pwl(0 {up*vdd*(floor(code/2)-2*floor(code/4))} {tramp} {vdd*(floor(code/2)-2*floor(code/4))})
vtrim0 trim0  0  pwl(0 {up*vdd*(code-2*floor(code/2))} {tramp} {vdd*(code-2*floor(code/2))})

* ============================================================================
* Burst sources and load
* ============================================================================

* The burst stops at toff and starts again 50 ns later, so the run shows the
* stop's stress and whether a restarted burst reaches the same state.
venv   env    0  pwl(0 0 {ton} 0 {ton+1n} 1 {toff} 1 {toff+1n} 0 {tback} 0 {tback+1n} 1)
bsrc_p src_p  0  v = v(env)*{amp}*sin(2*pi*{f0}*(time-{ton}))
bsrc_n src_n  0  v = -v(env)*{amp}*sin(2*pi*{f0}*(time-{ton}))
rsrc_p src_p  rfin_p  50
rsrc_n src_n  rfin_n  50
rload  rfout  0       50

xpa    rfin_p rfin_n rfout vbat vdd 0 en trim3 trim2 trim1 trim0 pa

.include $ROOT/cells/pa.spice
.include $ROOT/benches/pa_nodes.inc

.save time v(rfout) v(env) v(xpa.t_p) v(xpa.t_n)

* ============================================================================
* Runs
* ============================================================================

* The restarted burst settles within 4 ns at every corner, so it runs for
* 40 ns. The reference run starts from the idle operating point with the
* supplies up and drives without a break, so its last 20 ns give the final
* amplitude from a state that the burst under test did not set. Only its
* level is read, so it takes the sat bench's 3 ps step (failure note 7.5).
.control
tran 1p 390n 0 2p
set filetype=binary
write startup.raw

alterparam up    = 1
alterparam ton   = 2n
alterparam toff  = 350n
alterparam tback = 390n
reset
tran 1p 150n 100n 3p
write reference.raw
.endc

.end
