one stack half in its on state, small-signal
* ----------------------------------------------------------------------------
* stab.sp  impedance at g3 and nb of a conducting half
* ----------------------------------------------------------------------------

.param g2ratio = 0.579
.param idet    = 498u
.param ion     = 60m

* ============================================================================
* Bias stand-ins
* ============================================================================

vbat  vb    0     dc {vbat}
vg1   g1s   0     dc {vdd}
rg1   g1s   g1    5
vg2   g2s   0     dc {g2ratio*vbat}
rg2   g2s   g2    850
it    vb    t     dc {idet}

* The stack carries its mean on-phase current from an ideal source, and pk
* is held at its level under drive through a coil that is open at RF. The
* sat bench gives pk from 1.08 (ss_hot) to 1.29 (tt) times vbat.
ion   vb    d     dc {ion}
vpk   pkf   0     dc {1.2*vbat}
lpk   pkf   xc.pk 1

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

.control
op
let stab_d_v = v(d)
let stab_g3_v = v(xc.g3)
let stab_nb_v = v(nb)
echo "stab_d_v = $&stab_d_v"
echo "stab_g3_v = $&stab_g3_v"
echo "stab_nb_v = $&stab_nb_v"
ac dec 50 10meg 20g
let rg3 = real(v(xc.g3))
meas ac stab_g3_min_re_ohm min rg3
alter ig3 acmag = 0
alter inb acmag = 1
ac dec 50 10meg 20g
let rnb = real(v(nb))
meas ac stab_nb_min_re_ohm min rnb
.endc

.end
