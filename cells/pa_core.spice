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

xcg   g3   gnd  cap_cmim  w=42u   l=42u    ; 2.6 pF, splits the swing above na
xcb   g2   gnd  cap_cmim  w=80u   l=80u    ; 9.6 pF, holds g2 at AC ground

* Bleed on na. M2's subthreshold current would otherwise lift na above the
* sg13_lv rating while the stack idles at 3.3 V.
xrb   na   gnd  gnd  rppd  w=1u  l=20u     ; 5.2 k

* ============================================================================
* Peak detector
* ============================================================================

* Each n-well sits on the pk side of its device, so the p+ drain never
* forward-biases into its well while d swings low.
xd1   mid  mid  d    mid  sg13_hv_pmos  w=10u  l=0.45u  ng=2  m=64   ; 640 um, mA peaks at a low drop
xd2   pk   pk   mid  pk   sg13_hv_pmos  w=10u  l=0.45u  ng=2  m=64
xcs1  d    mid  cap_cmim  w=12u  l=12u     ; equal pair splits the reverse voltage
xcs2  mid  pk   cap_cmim  w=12u  l=12u
xch   pk   gnd  cap_cmim  w=50u  l=50u     ; 3.8 pF, 50 mV droop a cycle

xr1   pk   g3   gnd  rppd  w=1u  l=16u     ; 4.2 k
xr2   g3   t    gnd  rppd  w=1u  l=18.5u   ; 4.8 k
xr3   t    gnd  gnd  rppd  w=1u  l=16.8u   ; 4.4 k, low for a fast g3

.ends pa_core
