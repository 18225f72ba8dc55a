* ----------------------------------------------------------------------------
* pa_driver.spice  replica-biased tapered inverter chain
* ----------------------------------------------------------------------------

.subckt pa_driver gate g1 en vdd gnd

* ============================================================================
* Enable
* ============================================================================

xmenp    enb    en     vdd    vdd    sg13_lv_pmos  w=1u    l=0.13u           ; static, one gate load
xmenn    enb    en     gnd    gnd    sg13_lv_nmos  w=0.5u  l=0.13u

* ============================================================================
* Replica bias
* ============================================================================

* Two copies of the first inverter and of the divider, because bias charges
* its own MIM and the match's 8 pF DC block through them and must reach its
* level by the end of the supply ramp at ss_cold.
xmrsw    rtop   enb    vdd    vdd    sg13_lv_pmos  w=24u   l=0.13u  ng=6  m=2  ; header, wide so its drop stays small
xmrp1    rep    rep    rtop   vdd    sg13_lv_pmos  w=6u    l=0.13u  ng=3  m=2  ; copies of the first inverter, in its units
xmrp2    rep    rep    rtop   vdd    sg13_lv_pmos  w=6u    l=0.13u  ng=3  m=2
xmrn     rep    rep    gnd    gnd    sg13_lv_nmos  w=6u    l=0.13u  ng=3  m=2

* The divider sets the bias 30 to 50 mV under the replica's threshold, so the
* first inverter rests with its output high and g1 low.
xrtop    rep    bias   gnd    rppd   w=1u    l=2u    m=2                  ; offset, about 0.6 kohm a copy
xrbot    bias   gnd    gnd    rppd   w=1u    l=72u   m=2                  ; about 19 kohm and 30 uA a copy
xcbias   bias   gnd    cap_cmim  w=80u  l=80u                             ; 9.6 pF, 7 ohm at f0

* Gate termination. The switch pair across the rppd conducts more with fast
* devices, so slow devices get the larger gate swing that their duty needs
* even with bcs poly. The PMOS is three times the NMOS, so that the pair
* conducts alike on both half-waves and the gate's mean stays at the bias.
xrbias   bias   gate   gnd    rppd   w=4u    l=1.8u                       ; about 135 ohm alone
xmtermn  gate   vdd    bias   gnd    sg13_lv_nmos  w=4u    l=0.13u           ; 95 ohm with the rest at tt, 98 ohm slow and bcs, 81 ohm at ff_cold
xmtermp  gate   gnd    bias   vdd    sg13_lv_pmos  w=12u   l=0.13u           ; three times the NMOS

* ============================================================================
* Chain
* ============================================================================

* Four inversions from gate to g1, the NAND counted, so g1 rests low both
* without drive and with en = 0.
*
* The kit draws its length offset once for each instance, whatever its
* fingers and m, and at 0.13 um one sigma of it moves a PMOS's current by
* about 2% and an NMOS's by 0.3%. The switching PMOS are therefore placed as
* units, each with its own draw, so that the offsets average out between the
* two halves' g1 edges. The replica's PMOS follow the first inverter's.
xm1p1    out1   gate   vdd    vdd    sg13_lv_pmos  w=6u    l=0.13u  ng=3     ; 12 um in two units, threshold near half the rail
xm1p2    out1   gate   vdd    vdd    sg13_lv_pmos  w=6u    l=0.13u  ng=3
xm1n     out1   gate   gnd    gnd    sg13_lv_nmos  w=6u    l=0.13u  ng=3     ; switches the next stage at ss_cold

xm2p1    out2   out1   vdd    vdd    sg13_lv_pmos  w=9u    l=0.13u  ng=2     ; 18 um in two units, paired with the NAND's input PMOS
xm2p2    out2   out1   vdd    vdd    sg13_lv_pmos  w=9u    l=0.13u  ng=2
xm2n     out2   out1   gnd    gnd    sg13_lv_nmos  w=12u   l=0.13u  ng=2

* The en device is at the top of the NMOS stack, so the edges of out2 couple
* into the stack node and not into nand. The rising out2 still couples into
* nand through the input PMOS and lifts it over the rail before the stack
* pulls it down. That PMOS is 48 um to cut the coupling, and the second
* stage's PMOS is 18 um, whose slower rise of out2 takes back the duty of g1
* that the weaker NAND pull-up adds.
xm3pa1   nand   out2   vdd    vdd    sg13_lv_pmos  w=16u   l=0.13u  ng=3     ; 48 um in three units, for less coupling into nand
xm3pa2   nand   out2   vdd    vdd    sg13_lv_pmos  w=16u   l=0.13u  ng=3
xm3pa3   nand   out2   vdd    vdd    sg13_lv_pmos  w=16u   l=0.13u  ng=3
xm3pb    nand   en     vdd    vdd    sg13_lv_pmos  w=60u   l=0.13u  ng=10    ; static while driven, so one instance
xm3na    nand   en     stack  gnd    sg13_lv_nmos  w=60u   l=0.13u  ng=10    ; doubled for the stack
xm3nb    stack  out2   gnd    gnd    sg13_lv_nmos  w=60u   l=0.13u  ng=10

xm4p1    g1     nand   vdd    vdd    sg13_lv_pmos  w=65u   l=0.13u  ng=13    ; 300 um for 1 mm of M1, PMOS in three units of 5 um fingers
xm4p2    g1     nand   vdd    vdd    sg13_lv_pmos  w=65u   l=0.13u  ng=13
xm4p3    g1     nand   vdd    vdd    sg13_lv_pmos  w=70u   l=0.13u  ng=14
xm4n     g1     nand   gnd    gnd    sg13_lv_nmos  w=10u   l=0.13u  ng=2  m=10

.ends pa_driver
