* ----------------------------------------------------------------------------
* pa_tank.spice  differential inductor at the middle nodes
* ----------------------------------------------------------------------------

.subckt pa_tank nb_p nb_n

* 12 nH across the pair, Q = 15
* The coil is kept well above 6.5 nH because its current charges the last
* driven half's nb when the burst stops, with M3 already off, and at 6.5 nH
* that lifted M2 to about 4 V at the fast corners.
lt    nb_p  mid   12n
rt    mid   nb_n  12.3

.ends pa_tank
