* ----------------------------------------------------------------------------
* g2_standin.inc  g2 divider stand-in of the block benches
* ----------------------------------------------------------------------------

* Thevenin equivalent of pa_bias at en = 1: the 8 and 11 segment divider
* (ratio 11/19) and the switched divider in parallel, about 1.7 kohm.
.param g2ratio     = {11/19}
.param g2_thevenin = 1.7k
