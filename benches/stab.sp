one stack half in its on and active states, small-signal
* ----------------------------------------------------------------------------
* stab.sp  impedance at g3 and nb of a conducting half
* ----------------------------------------------------------------------------

.include $ROOT/benches/g2_standin.inc

.param idet    = 498u
.param ion     = 60m

* ============================================================================
* Bias stand-ins
* ============================================================================

vbat  vb    0     dc {vbat}
rg1   g1s   g1    5
vg2   g2s   0     dc {g2ratio*vbat}
rg2   g2s   g2    {g2_thevenin}
it    vb    t     dc {idet}

* The stack carries its mean on-phase current from an ideal source, and pk
* is held at its level under drive through a coil that is open at RF. The
* sat bench gives pk from 1.08 (ss_hot) to 1.29 (tt) times vbat.
ion   vb    d     dc {ion}
vpk   pkf   0     dc {1.2*vbat}
lpk   pkf   xc.pk 1

* g1 is at vdd in the on state, where M1 to M3 conduct in triode with d near
* 0.2 V and have little gain. In the active state a DC loop sets g1 so that
* the stack carries the same current with d at vbat, its mean under drive,
* and M1 to M3 are in saturation. d settles within 20 mV of vbat. The loop
* sees d through a 1 F low-pass, so it is open at every AC frequency.
vmode mode  0     dc 0
rdlp  d     dlp   1meg
cdlp  dlp   0     1
bg1   g1s   0     v = {vdd} + v(mode)*(min(max(0.6 + 10*(v(dlp) - {vbat}), 0), {vdd}) - {vdd})

* ============================================================================
* Half under test
* ============================================================================

xc    g1    g2    t     d     nb    0     pa_core

* ============================================================================
* Drain network and tank as the other half presents them
* ============================================================================

* the other half is an antiphase mirror, so each sees its differential load
cbd   d     dx    1n
xbal  dx    dm    rfout vb    0     pa_balun
rload rfout 0     50
emir  dm    vb    dx    vb    -1
xtank nb    nbm   pa_tank
rnbr  nb    nbr   1meg
cnbr  nbr   0     1u
enb   nbm   nbr   nb    nbr   -1

* ============================================================================
* Test currents
* ============================================================================

ig3   0     xc.g3 dc 0 ac 1
inb   0     nb    dc 0 ac 0

* operating point of the conducting half
* At ss_cold gmin and source stepping failed on the extracted core's divider
* segments and ngspice fell back to a transient operating point, which left g3
* 0.27 V under its DC level. A 1 Tohm shunt on every node lets the operating
* point converge directly; it draws 3 pA at 3 V.
.options rshunt=1e12

* The sweeps take 1000 points a decade, because 50 points missed a narrow dip
* at nb (0.84 against 0.50 ohm with 1 nH in series with Cg).
.control

* on state
op
let stab_d_v = v(d)
let stab_g3_v = v(xc.g3)
let stab_nb_v = v(nb)
echo "stab_d_v = $&stab_d_v"
echo "stab_g3_v = $&stab_g3_v"
echo "stab_nb_v = $&stab_nb_v"
ac dec 1000 10meg 20g
let rg3 = real(v(xc.g3))
meas ac stab_g3_min_re_ohm min rg3
alter ig3 acmag = 0
alter inb acmag = 1
ac dec 1000 10meg 20g
let rnb = real(v(nb))
meas ac stab_nb_min_re_ohm min rnb

* active state
alter vmode dc = 1
op
let stab_active_d_v = v(d)
let stab_active_g1_v = v(g1)
echo "stab_active_d_v = $&stab_active_d_v"
echo "stab_active_g1_v = $&stab_active_g1_v"
ac dec 1000 10meg 20g
let rnb = real(v(nb))
meas ac stab_nb_active_min_re_ohm min rnb
alter inb acmag = 0
alter ig3 acmag = 1
ac dec 1000 10meg 20g
let rg3 = real(v(xc.g3))
meas ac stab_g3_active_min_re_ohm min rg3
.endc

.end
