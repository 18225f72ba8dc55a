trim  g3, pk, t and stack stress at trim codes 0, 8 and 15
* ----------------------------------------------------------------------------
* trim.sp  bias move over the trim range under rated drive
* ----------------------------------------------------------------------------

.param f0      = 2.45e9
.param pav_dbm = 0
.param amp     = {2*sqrt(2*50*1e-3*pow(10, pav_dbm/10))}

* ============================================================================
* Supplies and pins
* ============================================================================

* The code steps from 0 to 8 to 15 under drive. Each step raises the bias,
* so pk only charges and each step settles within its 70 ns.
vbat   vbat   0  {vbat}
vdd    vdd    0  {vdd}
ven    en     0  {vdd}
vtrim3 trim3  0  pwl(0 0 100n 0 100.2n {vdd})
vtrim2 trim2  0  pwl(0 0 170n 0 170.2n {vdd})
vtrim1 trim1  0  pwl(0 0 170n 0 170.2n {vdd})
vtrim0 trim0  0  pwl(0 0 170n 0 170.2n {vdd})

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

.save time v(rfout) v(xpa.t_p) v(xpa.t_n) v(xpa.d_p) v(xpa.d_n)

.control
tran 1p 240n 0 2p
set filetype=binary
write trim.raw
.endc

.end
