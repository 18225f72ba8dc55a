* ----------------------------------------------------------------------------
* pa_balun.spice  drain network and lumped balun to 50 ohm
* ----------------------------------------------------------------------------

.subckt pa_balun d_p d_n rfout vbat gnd
.ends pa_balun
