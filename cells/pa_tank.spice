* ----------------------------------------------------------------------------
* pa_tank.spice  differential inductor at the middle nodes
* ----------------------------------------------------------------------------

.subckt pa_tank nb_p nb_n

* 6.5 nH across the pair, Q = 15
lt    nb_p  mid   6.5n
rt    mid   nb_n  6.67

.ends pa_tank
