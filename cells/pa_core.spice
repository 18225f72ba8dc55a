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

* Each n-well is switched to the higher of its device's two ends. A well on
* the pk side forward-biases the source junction by the diode's whole drop
* while pk recharges, and a well on the drain side forward-biases the other
* junction while d swings low. Either junction is the emitter of a vertical
* PNP into the substrate.
xd1   mid  mid  d    w1   sg13_hv_pmos  w=10u  l=0.45u  ng=2  m=240  ; 2.4 mm, recharges pk within two cycles of a burst
xd2   pk   pk   mid  w2   sg13_hv_pmos  w=10u  l=0.45u  ng=2  m=240
xw1a  w1   mid  d    w1   sg13_hv_pmos  w=10u  l=0.45u  ng=2  m=8    ; well to d while d is higher
xw1b  w1   d    mid  w1   sg13_hv_pmos  w=10u  l=0.45u  ng=2  m=8    ; well to mid while mid is higher
xw2a  w2   pk   mid  w2   sg13_hv_pmos  w=10u  l=0.45u  ng=2  m=8
xw2b  w2   mid  pk   w2   sg13_hv_pmos  w=10u  l=0.45u  ng=2  m=8
xcs1  d    mid  cap_cmim  w=12u  l=12u     ; equal pair splits the reverse voltage
xcs2  mid  pk   cap_cmim  w=12u  l=12u
xch   pk   gnd  cap_cmim  w=22u  l=22u     ; 0.7 pF, small so pk follows the first cycles

* ============================================================================
* Divider from pk to g3
* ============================================================================

* At DC g3 takes 0.65 of pk, 0.27 of t and 0.08 of the drain's mean, which
* is vbat. The trimmed current sets t, so about 0.5 V of g3 comes from the
* mirror. R1 at 0.41 of R2 holds g3 nearer pk, which with the 1.0 pF Cg lifts
* nb in the off phase and moves stress from M3 to M2, and lifts M3's overdrive
* at the drain trough, where the power at ss_hot is lost. The drain resistor
* holds g3 at idle nearer its driven level. C1 bypasses R1 so that g3
* follows pk within a few cycles. M3's gate under drive counts for several pF
* in the lower leg, and a C1 sized for its small-signal 1.6 pF left g3 to
* creep up for over 100 ns.
*
* The resistors are low, so that g3 falls back toward its idle level within a
* pause in the drive: R2 and the drain resistor discharge pk, g3 and their
* few pF in about 25 ns. With g3 held at its driven level through a 50 ns
* pause, the stack conducted fully in the first cycle of the next burst and
* the drain overshot to 7.7 V at ff_cold, 3.87 V on M3.
xr1   pk   g3   gnd  rppd  w=1u  l=12u     ; 3.1 k
xc1   pk   g3   cap_cmim  w=63.2u  l=63.2u  m=2   ; 12 pF
xr2   g3   t    gnd  rppd  w=1u  l=29.1u   ; 7.5 k, sets the trim's share of g3
xr3   t    gnd  gnd  rppd  w=1u  l=12.6u   ; 3.2 k, with R2's current t at 1.8 V at ss_hot
xrd   d    g3   gnd  rppd  w=1u  l=97u     ; 25 k, carries no RF to speak of against g3's few pF

.ends pa_core
