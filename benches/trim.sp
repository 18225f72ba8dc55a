trim  g3, pk, t and stack stress at trim codes 0, 8 and 15
* ----------------------------------------------------------------------------
* trim.sp  bias move over the trim range under rated drive
* ----------------------------------------------------------------------------

.param f0      = 2.45e9
.param pav_dbm = 0
.param amp     = {2*sqrt(2*50*1e-3*pow(10, pav_dbm/10))}
.param code    = 0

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
.include $ROOT/benches/pa_nodes.inc

.save time v(rfout) v(xpa.t_p) v(xpa.t_n) v(xpa.d_p) v(xpa.d_n)

* Each code starts from its own idle point. A code changed under drive moves
* g3 through R1 and R2 against C1 and Cg, about 120 ns, while the idle point
* already holds t and the burst's rise of pk reaches g3 through C1.
* A 3 ps step lifts g3 by 6 mV at every code and moves its steps by less
* than 0.3 mV against 2 ps (failure note 7.5).
.control
set filetype=binary
foreach code 0 8 15
  alterparam code = $code
  reset
  tran 1p 150n 0 3p
  write trim_{$code}.raw
end
.endc

.end
