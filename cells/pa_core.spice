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

* Each n-well sits on the pk side of its device, so the p+ drain never
* forward-biases into its well while d swings low.
xd1   mid  mid  d    mid  sg13_hv_pmos  w=10u  l=0.45u  ng=2  m=240  ; 2.4 mm, recharges pk within two cycles of a burst
xd2   pk   pk   mid  pk   sg13_hv_pmos  w=10u  l=0.45u  ng=2  m=240
xcs1  d    mid  cap_cmim  w=12u  l=12u     ; equal pair splits the reverse voltage
xcs2  mid  pk   cap_cmim  w=12u  l=12u
xch   pk   gnd  cap_cmim  w=22u  l=22u     ; 0.7 pF, small so pk follows the first cycles

* ============================================================================
* Divider from pk to g3
* ============================================================================

* C1 bypasses R1 in about the ratio of the divider, with Cg and M3's gate
* counted in the lower leg, so g3 follows pk within a few cycles instead of
* through R1 and the gate capacitance. With Ch or Cg any smaller the g3 swing
* rides on pk through C1, the detector stops conducting at ss_hot 2.7 V and
* the stack stays in a low state.
xr1   pk   g3   gnd  rppd  w=1u  l=16u     ; 4.2 k
xc1   pk   g3   cap_cmim  w=47u  l=47u  m=4   ; 13 pF
xr2   g3   t    gnd  rppd  w=1u  l=39.3u   ; 10.2 k
xr3   t    gnd  gnd  rppd  w=1u  l=36.3u   ; 9.4 k, g3 at 0.82 of pk

.ends pa_core
