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
.param up      = 0

* bias nodes of the reference run, zero for the ramp
.param pk_p = 0  g3_p = 0  t_p = 0
.param pk_n = 0  g3_n = 0  t_n = 0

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

venv   env    0  pwl(0 0 {ton} 0 {ton+1n} 1 {toff} 1 {toff+1n} 0)
bsrc_p src_p  0  v = v(env)*{amp}*sin(2*pi*{f0}*(time-{ton}))
bsrc_n src_n  0  v = -v(env)*{amp}*sin(2*pi*{f0}*(time-{ton}))
rsrc_p src_p  rfin_p  50
rsrc_n src_n  rfin_n  50
rload  rfout  0       50

xpa    rfin_p rfin_n rfout vbat vdd 0 en trim3 trim2 trim1 trim0 pa

.include $ROOT/cells/pa.spice
.include $ROOT/benches/pa_nodes.inc

.save time v(rfout) v(env) v(xpa.t_p) v(xpa.t_n)

.ic v(xpa.xcore_p.pk)={pk_p} v(xpa.xcore_p.g3)={g3_p} v(xpa.t_p)={t_p}
.ic v(xpa.xcore_n.pk)={pk_n} v(xpa.xcore_n.g3)={g3_n} v(xpa.t_n)={t_n}

* ============================================================================
* Runs
* ============================================================================

* The reference run starts with the supplies up and the bias nodes at their
* means over the burst's last 24 cycles, and drives for the whole run, so its
* last 20 ns give the final amplitude even when the burst still creeps.
.control
tran 1p 350n 0 2p
set filetype=binary
write startup.raw

meas tran pk_p_end avg v(xpa.xcore_p.pk) from=289.8n to=299.596n
meas tran g3_p_end avg v(xpa.xcore_p.g3) from=289.8n to=299.596n
meas tran t_p_end avg v(xpa.t_p) from=289.8n to=299.596n
meas tran pk_n_end avg v(xpa.xcore_n.pk) from=289.8n to=299.596n
meas tran g3_n_end avg v(xpa.xcore_n.g3) from=289.8n to=299.596n
meas tran t_n_end avg v(xpa.t_n) from=289.8n to=299.596n
alterparam pk_p = $&pk_p_end
alterparam g3_p = $&g3_p_end
alterparam t_p  = $&t_p_end
alterparam pk_n = $&pk_n_end
alterparam g3_n = $&g3_n_end
alterparam t_n  = $&t_n_end
alterparam up    = 1
alterparam ton   = 2n
alterparam toff  = 400n
reset
tran 1p 300n 200n 2p
write reference.raw
.endc

.end
