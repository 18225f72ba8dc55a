* ----------------------------------------------------------------------------
* pa_core.spice  three-device stack with self-biased top gate
* ----------------------------------------------------------------------------

.subckt pa_core g1 g2 t d nb gnd
.ends pa_core
