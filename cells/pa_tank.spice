* ----------------------------------------------------------------------------
* pa_tank.spice  differential inductor at the middle nodes
* ----------------------------------------------------------------------------

.subckt pa_tank nb_p nb_n
.ends pa_tank
