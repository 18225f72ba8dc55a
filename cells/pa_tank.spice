* ----------------------------------------------------------------------------
* pa_tank.spice  differential inductor at the middle nodes
* ----------------------------------------------------------------------------

.subckt pa_tank nb_p nb_n

* The coil is kept well above 6.5 nH because its current charges the last
* driven half's nb when the burst stops, with M3 already off, and at 6.5 nH
* that lifted M2 to about 4 V at the fast corners.
.param inductance = 10.87n    ; 12 nH at f0 with the internal inductance of the loss

lt    nb_p  mid   {inductance}
xlt   mid   nb_n  pa_coil_loss  l={inductance}

.ends pa_tank
