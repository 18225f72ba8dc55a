* ----------------------------------------------------------------------------
* pa_bias.spice  trimmed peak-detector current and cascode divider
* ----------------------------------------------------------------------------

* ============================================================================
* Unit leg
* ============================================================================

* One unit of the NMOS mirror with its cascode and select switch. Every
* weighted branch is m copies of this leg, so a weight is a single number.
.subckt pa_bias_leg sum nr nc sel gnd
xmirror   drain  nr   gnd    gnd  sg13_lv_nmos  w=5u    l=4u    ; 4 uA at tt, weakly inverted for the least spread
xcascode  top    nc   drain  gnd  sg13_lv_nmos  w=2.5u  l=2u    ; copy of the reference cascode
xswitch   sum    sel  top    gnd  sg13_lv_nmos  w=2u    l=0.13u ; a few mV at 4 uA
.ends pa_bias_leg

* ============================================================================
* Bias block
* ============================================================================

.subckt pa_bias vbat vdd en trim3 trim2 trim1 trim0 g2 t_p t_n gnd

* g2 divider ratio, lower / (upper + lower) = 0.58, in segments of the
* standby divider and in parallel units of the switched one
.param upper_segments = 8
.param lower_segments = 11

* g2 load outside the block as a supply ramp sees it, and one 30 um MIM
* unit. The feed-forward MIM makes the divider's capacitive ratio equal to
* its resistive one, so that a ramp leaves g2 at its DC share. The load is
* the one that a ramp sees, 22.7 pF, and not the 27 pF of both M2 gates and
* their decoupling MIMs at their operating point.
.param g2_load  = 22.7p
.param mim_unit = 1.3548p

* enable
xinvp    enb     en    vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u
xinvn    enb     en    gnd    gnd   sg13_lv_nmos  w=0.5u  l=0.13u

* reference
* The diode is cascoded like the legs, so that every mirror device sits at
* the same Vds. The mirror gates are short, the unit current is 4 uA and
* the reference carries eight units, so that the legs reach 90% of their
* current 50 ns after a 100 ns supply ramp. Legs of 32 um length took
* microseconds.
xrefsw   rtop    enb   vdd    vdd   sg13_lv_pmos  w=32u   l=0.13u        ; a few mV at 32 uA
xrref    rtop    nc    gnd          rppd          w=2u    l=184u         ; 32 uA at tt into the diode
xrtap    nc      nr    gnd          rppd          w=2u    l=24u          ; 0.1 V above nr for the cascode gates
xrefcas  nr      nc    nx     gnd   sg13_lv_nmos  w=2.5u  l=2u     m=8
xdiode   nx      nr    gnd    gnd   sg13_lv_nmos  w=5u    l=4u     m=8  ; eight units of the leg mirror
xrefoff  nr      enb   gnd    gnd   sg13_lv_nmos  w=0.5u  l=0.13u        ; holds the mirror off at en = 0

* weighted legs, 4 uA a unit at tt
xfixed   sum  nr  nc  en     gnd  pa_bias_leg  m=8
xbit0    sum  nr  nc  trim0  gnd  pa_bias_leg  m=1
xbit1    sum  nr  nc  trim1  gnd  pa_bias_leg  m=2
xbit2    sum  nr  nc  trim2  gnd  pa_bias_leg  m=4
xbit3    sum  nr  nc  trim3  gnd  pa_bias_leg  m=8

* The legs are sg13_lv to match the reference diode. The sg13_hv cascode
* above them takes the drop up to pg, about 2.4 V at 3.3 V.
xncas    pg      en    sum    gnd   sg13_hv_nmos  w=80u   l=0.5u         ; near threshold at 92 uA, keeps sum high at ss_cold

* cascode gate bias
* 32 uA pulls pc down from vbat within about 30 ns of a supply ramp.
xpcleg   pcsum   nr    nc    en     gnd   pa_bias_leg   m=8
xpccas   pc      en    pcsum  gnd   sg13_hv_nmos  w=32u   l=0.5u
xpcdiode pc      pc    vbat   vbat  sg13_hv_pmos  w=4u    l=2u           ; weak diode, sets mirror Vsd near 0.4 V

* PMOS mirror, input, cascode wells on their own sources
xpin     xin     pg    vbat   vbat  sg13_hv_pmos  w=2u    l=0.5u   m=16   ; short, so the input current charges pg quickly
xpcin    pg      pc    xin    xin   sg13_hv_pmos  w=8u    l=0.5u   m=2    ; same current density as the output cascodes

* PMOS mirror, outputs at 7.75 times the input, Id = (8 + code) x 31 uA
xpp      xp      pg    vbat   vbat  sg13_hv_pmos  w=2u    l=0.5u   m=124
xpcp     t_p     pc    xp     xp    sg13_hv_pmos  w=8u    l=0.5u   m=16   ; 31 uA each, 0.35 V of overdrive
xpn      xn      pg    vbat   vbat  sg13_hv_pmos  w=2u    l=0.5u   m=124
xpcn     t_n     pc    xn     xn    sg13_hv_pmos  w=8u    l=0.5u   m=16

* g2 standby divider
* It holds g2 at en = 0 and, with the feed-forward MIM, through a supply
* ramp. The MIM bottom plate goes to vbat so that its substrate capacitance
* loads the supply and not g2.
xrupper  vbat    g2    gnd          rppd          w=1u    l=134u   b={upper_segments-1}
xrlower  g2      gnd   gnd          rppd          w=1u    l=134u   b={lower_segments-1}
xcupper  g2      vbat               cap_cmim      w=30u   l=30u    m={floor(g2_load*lower_segments/upper_segments/mim_unit+0.5)}

* g2 switched divider
* The drive pulls charge from g2 at the start of a burst, which the standby
* divider would restore only over about 10 us, so at en = 1 a divider of 1.7
* kohm Thevenin resistance restores it in about 90 ns. Both ends are switched, so that it draws nothing at en = 0 and
* joins g2 at the ratio that the ramp already gave it.
xstop    stop    sgate   vbat   vbat  sg13_hv_pmos  w=10u   l=0.45u  m=40   ; 12 ohm, 0.4% of the upper leg
xsgate   sgate   en      gnd    gnd   sg13_hv_nmos  w=20u   l=0.45u         ; wide, so that it pulls sgate down early in a ramp
xsgup    vbat    sgate   gnd          rhigh         w=0.5u  l=368u          ; 1 Mohm holds the top switch off at en = 0
xsupper  stop    g2    gnd          rppd          w=2u    l=248u   m={lower_segments}   ; 32 kohm units in parallel, as many as the other leg has segments
xslower  g2      sbot  gnd          rppd          w=2u    l=248u   m={upper_segments}
xsbot    sbot    en      gnd    gnd   sg13_hv_nmos  w=10u   l=0.45u  m=40   ; 10 ohm at vdd = 1.14 V, 0.25% of the lower leg

.ends pa_bias
