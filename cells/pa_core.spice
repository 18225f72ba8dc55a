* ----------------------------------------------------------------------------
* pa_core.spice  three-device stack with self-biased top gate
* ----------------------------------------------------------------------------

.subckt pa_core g1 g2 t d nb gnd

* ============================================================================
* Stack
* ============================================================================

xm1   na   g1   gnd  gnd  sg13_lv_nmos  w=10u  l=0.13u  ng=2  m=100   ; 1 mm, sized with the driver
xm2   nb   g2   na   gnd  sg13_hv_nmos  w=20u  l=0.45u  ng=4  m=100   ; 2 mm, 0.35 ohm of gate offset
xm3   d    g3   nb   gnd  sg13_hv_nmos  w=20u  l=0.45u  ng=4  m=100   ; 2 mm, matches M2

* ============================================================================
* Gate networks
* ============================================================================

xcg   g3   gnd  cap_cmim  w=25.8u  l=25.8u ; 1.0 pF, small so g3 follows the drain and nb takes more of the swing
xcb   g2   gnd  cap_cmim  w=40u  l=40u  m=4   ; 9.6 pF, holds g2 at AC ground

* Bleed on na. M2's subthreshold current would otherwise lift na above the
* sg13_lv rating while the stack idles at 3.3 V.
xrb   na   gnd  gnd  rppd  w=1u  l=20u     ; 5.2 k

* ============================================================================
* Peak detector
* ============================================================================

* Each n-well is switched to the higher of two nodes. A well left between
* its device's ends forward-biases a source junction, the emitter of a
* vertical PNP into the substrate. D1's well goes to d or to pk, not to
* mid, because d passes mid at the drain peak by less than a threshold,
* where a switch gated from mid hardly conducts. mid lies between d and pk,
* so that well covers both of D1's ends. The switches that follow the
* rising node are gated one node lower (pk, g3) for the same reason.
* Each net's well carries about 0.3 pF to the substrate. A wider switch to d
* slews w1 faster in the first cycles of a burst, but charges that well
* from the drain every cycle and costs output power at ss_hot.
xd1   mid  mid  d    w1   sg13_hv_pmos  w=10u  l=0.45u  ng=2  m=240  ; 2.4 mm, recharges pk within two cycles of a burst
xd2   pk   pk   mid  w2   sg13_hv_pmos  w=10u  l=0.45u  ng=2  m=240
xw1a  w1   pk   d    w1   sg13_hv_pmos  w=10u  l=0.45u  ng=2  m=8    ; well to d while d is higher
xw1b  w1   d    pk   w1   sg13_hv_pmos  w=10u  l=0.45u  ng=2  m=8    ; well to pk while pk is higher
xw2a  w2   g3   mid  w2   sg13_hv_pmos  w=10u  l=0.45u  ng=2  m=24   ; well to mid while mid is higher, 240 um to slew w2 with mid
xw2b  w2   mid  pk   w2   sg13_hv_pmos  w=10u  l=0.45u  ng=2  m=8    ; well to pk while pk is higher
xcs1  d    mid  cap_cmim  w=12u  l=12u     ; equal pair splits the reverse voltage
xcs2  mid  pk   cap_cmim  w=12u  l=12u
xch   pk   gnd  cap_cmim  w=22u  l=22u     ; 0.7 pF, small so pk follows the first cycles

* ============================================================================
* Divider from pk to g3
* ============================================================================

* At DC g3 takes 0.74 of pk, 0.20 of t and 0.06 of the drain's mean, which
* is vbat. The trimmed current sets t. At each drain peak the detector
* lifts pk, and g3 with it through C1, to about two diode drops below d, so
* R1's drop sets how far g3 sits under pk. A low R1 holds g3 near pk, which
* lifts M3's overdrive at the drain trough, where the power at ss_hot is
* lost, while a large Cg would hold g3 high through a pause in the drive.
* The drain resistor holds g3 at idle nearer its driven level. C1 bypasses
* R1 so that g3 follows pk within a few cycles. M3's gate under drive counts
* for several pF in the lower leg, so C1 is sized well above its
* small-signal 1.6 pF.
*
* The resistors are low, so that g3 falls back toward its idle level within a
* pause in the drive: R2 and the drain resistor discharge pk, g3 and their
* few pF in about 25 ns. A g3 still high at the next burst lets the stack
* conduct fully in its first cycles, and the drain overshoots M3's rating at
* ff_cold.
xr1   pk   g3   gnd  rppd  w=1u  l=7.75u   ; 2.0 k, holds g3 near pk for M3's overdrive at ss_hot
xc1   pk   g3   cap_cmim  w=63.2u  l=63.2u  m=2   ; 12 pF, ties g3 to pk against M3's gate under drive
xr2   g3   t    gnd  rppd  w=1u  l=29.1u   ; 7.5 k, sets the trim's share of g3
xr3   t    gnd  gnd  rppd  w=1u  l=12.6u   ; 3.2 k, with R2's current t at 1.8 V at ss_hot
xrd   d    g3   gnd  rppd  w=1u  l=97u     ; 25 k, carries no RF to speak of against g3's few pF

.ends pa_core
