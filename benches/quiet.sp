quiet  undriven amplifier after the ramp, kicked at its inputs
* ----------------------------------------------------------------------------
* quiet.sp  stability with no drive and idle current
* ----------------------------------------------------------------------------

.param code  = 8
.param tramp = 100n
.param kick  = 0.3

* ============================================================================
* Supplies and pins
* ============================================================================

vbat   vbat   0  pwl(0 0 {tramp} {vbat})
vdd    vdd    0  pwl(0 0 {tramp} {vdd})
ven    en     0  pwl(0 0 {tramp} {vdd})
vtrim3 trim3  0  pwl(0 0 {tramp} {vdd*floor(code/8)})
vtrim2 trim2  0  pwl(0 0 {tramp} {vdd*(floor(code/4)-2*floor(code/8))})
vtrim1 trim1  0  pwl(0 0 {tramp} {vdd*(floor(code/2)-2*floor(code/4))})
vtrim0 trim0  0  pwl(0 0 {tramp} {vdd*(code-2*floor(code/2))})

* ============================================================================
* Terminated inputs with kicks
* ============================================================================

* differential kick at 150 ns, common-mode kick at 200 ns, 200 ps wide
vsrc_p src_p  0  pwl(0 0 150n 0 150.05n {kick} 150.25n {kick} 150.3n 0 200n 0 200.05n {kick} 200.25n {kick} 200.3n 0)
vsrc_n src_n  0  pwl(0 0 150n 0 150.05n {-kick} 150.25n {-kick} 150.3n 0 200n 0 200.05n {kick} 200.25n {kick} 200.3n 0)
rsrc_p src_p  rfin_p  50
rsrc_n src_n  rfin_n  50
rload  rfout  0       50

xpa    rfin_p rfin_n rfout vbat vdd 0 en trim3 trim2 trim1 trim0 pa

.include $ROOT/cells/pa.spice

.save time v(rfout) v(vbat) v(vdd) i(vbat) i(vdd)
.save v(xpa.g1_p) v(xpa.g1_n) v(xpa.xcore_p.na) v(xpa.xcore_n.na)

* With no drive the error control sets the step, so its bound is loose and
* the kicks' edges are breakpoints.
.control
tran 1p 300n 0 20p
set filetype=binary
write quiet.raw
.endc

.end
