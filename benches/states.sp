states  driven bias states of the stack with the g3 loop broken
* ----------------------------------------------------------------------------
* states.sp  g3 forced through a choke, network current read back
* ----------------------------------------------------------------------------

.param f0     = 2.45e9
.param period = {1/f0}
.param edge   = 30p
.param code   = 8

* ============================================================================
* Supplies, pins and bias
* ============================================================================

vbat   vbat   0  {vbat}
vdd    vdd    0  {vdd}
ven    en     0  {vdd}
vtrim3 trim3  0  {vdd*floor(code/8)}
vtrim2 trim2  0  {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1  0  {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0  0  {vdd*(code-2*floor(code/2))}

xbias  vbat vdd en trim3 trim2 trim1 trim0 g2 t_p t_n 0  pa_bias

* ============================================================================
* Full-swing drive of g1
* ============================================================================

* The first edge waits one period, because an edge at the operating point
* stalled the first step at ss_hot.
vdp    g1sp   0  pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
vdn    g1sn   0  pulse(0 {vdd} {1.5*period} {edge} {edge} {period/2-edge} {period})
rdp    g1sp   g1p  5
rdn    g1sn   g1n  5

* ============================================================================
* Stack halves, tank and balun
* ============================================================================

xcp    g1p    g2    t_p   d_p   nb_p  0     pa_core
xcn    g1n    g2    t_n   d_n   nb_n  0     pa_core
xtank  nb_p   nb_n  pa_tank
xbal   d_p    d_n   rfout vbat  0     pa_balun
rload  rfout  0     50

* ============================================================================
* Loop break
* ============================================================================

* The choke holds the DC level of g3 at the forcing source and passes the RF
* swing, and the resistor damps it against C1 and Cg. The mean current that
* the network pushes into the source is zero only where the forced level is a
* state that the closed loop can hold. The levels rise in steps, so that pk
* only ever charges, which its detector does within a few cycles.
vfp    fp     0     pwl(
+ 0 {0.6*vbat} 35n {0.6*vbat} 37n {0.7*vbat} 72n {0.7*vbat} 74n {0.8*vbat}
+ 109n {0.8*vbat} 111n {0.9*vbat} 146n {0.9*vbat} 148n {1.0*vbat}
+ 183n {1.0*vbat} 185n {1.1*vbat} 220n {1.1*vbat} 222n {1.2*vbat}
+ 257n {1.2*vbat} 259n {1.3*vbat} 294n {1.3*vbat})
rfp    fp     fp1   300
lfp    fp1    xcp.g3  100n
efn    fn     0     fp  0  1
rfn    fn     fn1   300
lfn    fn1    xcn.g3  100n

.control
save time v(fp) i(vfp) v(xcp.pk) v(rfout)
tran 2p 294n 0 2p
set filetype=binary
write states.raw
.endc

.end
