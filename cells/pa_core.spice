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

xcg   g3   gnd  cap_cmim  w=30u  l=30u     ; 1.3 pF, with C1 sets the g3 swing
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

* At DC g3 takes 0.44 of pk, 0.44 of t and 0.12 of the drain's mean, which
* is vbat. The trimmed current sets t, so about 0.8 V of g3 comes from the
* mirror, and the loop from the drain peak back to g3 keeps a gain near 0.2,
* which leaves one driven state. The drain resistor holds g3 at idle 0.3 V
* nearer its driven level, which keeps M3 under 3.6 V in the first cycles of
* a burst at ff_cold. C1 bypasses R1 so that g3 follows pk within a few
* cycles. M3's gate under drive counts for several pF in the lower leg, and a
* C1 sized for its small-signal 1.6 pF left g3 to creep up for over 100 ns.
xr1   pk   g3   gnd  rppd  w=1u  l=116.5u  ; 30 k
xc1   pk   g3   cap_cmim  w=63.2u  l=63.2u  m=2   ; 12 pF
xr2   g3   t    gnd  rppd  w=1u  l=116.5u  ; 30 k, equal to R1 for 0.3 V of trim each way
xr3   t    gnd  gnd  rppd  w=1u  l=13.2u   ; 3.4 k, t at 1.8 V from 0.5 mA at tt, 2.45 V at code 15
xrd   d    g3   gnd  rppd  w=1u  l=388u    ; 100 k, carries no RF to speak of against g3's few pF

.ends pa_core
