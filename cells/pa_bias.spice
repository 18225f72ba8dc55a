* ----------------------------------------------------------------------------
* pa_bias.spice  trimmed peak-detector current and cascode divider
* ----------------------------------------------------------------------------

.subckt pa_bias vbat vdd en trim3 trim2 trim1 trim0 g2 t_p t_n gnd
.ends pa_bias
