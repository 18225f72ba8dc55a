* ----------------------------------------------------------------------------
* pa.spice  top level of the differential power amplifier
* ----------------------------------------------------------------------------

.subckt pa rfin_p rfin_n rfout vbat vdd gnd en trim3 trim2 trim1 trim0

* ============================================================================
* Input match and driver
* ============================================================================

xmatch_p  rfin_p  gate_p    gnd  pa_input_match
xmatch_n  rfin_n  gate_n    gnd  pa_input_match

xdrv_p    gate_p  g1drv_p   en   vdd  gnd  pa_driver
xdrv_n    gate_n  g1drv_n   en   vdd  gnd  pa_driver

* ============================================================================
* Stack halves, tank and balun
* ============================================================================

xcore_p   g1_p    g2  t_p   dcore_p  nb_p  gnd  pa_core
xcore_n   g1_n    g2  t_n   dcore_n  nb_n  gnd  pa_core

xtank     nb_p    nb_n      pa_tank
xbalun    d_p     d_n       rfout  vbat  gnd  pa_balun

* ============================================================================
* Bias
* ============================================================================

xbias     vbat  vdd  en  trim3  trim2  trim1  trim0  g2  tbias_p  tbias_n  gnd  pa_bias

* ============================================================================
* Wire loads
* ============================================================================

* Estimated from a floorplan with the driver beside the stack and the balun
* above it, both halves mirrored, with sheet resistances of about 0.1 ohm (Metal2),
* 0.021 ohm (TopMetal1) and 0.0145 ohm (TopMetal2) per square.
xwr_g1_p  g1drv_p  g1_p     Rparasitic  r=0.16                     ; 60 um by 8 um TopMetal1
xwr_g1_n  g1drv_n  g1_n     Rparasitic  r=0.16
xwc_g1_p  g1_p     gnd      cparasitic  c=25f
xwc_g1_n  g1_n     gnd      cparasitic  c=25f

xwr_d_p   dcore_p  d_p      Rparasitic  r=0.07                     ; 100 um by 20 um TopMetal2
xwr_d_n   dcore_n  d_n      Rparasitic  r=0.07
xwc_d_p   d_p      gnd      cparasitic  c=40f
xwc_d_n   d_n      gnd      cparasitic  c=40f

xwr_t_p   tbias_p  t_p      Rparasitic  r=31                       ; 300 um by 1 um Metal2
xwr_t_n   tbias_n  t_n      Rparasitic  r=31
xwc_t_p   t_p      gnd      cparasitic  c=30f
xwc_t_n   t_n      gnd      cparasitic  c=30f

xwc_g2    g2       gnd      cparasitic  c=60f                      ; shared route to both halves
xwc_nb_p  nb_p     gnd      cparasitic  c=20f
xwc_nb_n  nb_n     gnd      cparasitic  c=20f

.ends pa
