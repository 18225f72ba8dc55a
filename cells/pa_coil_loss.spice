* ----------------------------------------------------------------------------
* pa_coil_loss.spice  series loss of one coil, Q near 15 to 3f0
* ----------------------------------------------------------------------------

* Each coil is an ideal inductor in its own cell in series with this network,
* which is given the same inductance. The inductor stays in the calling cell
* because a coupling line reaches only the inductors of its own subcircuit.
*
* A fixed series resistor gives Q = 15 at f0 but 30 at 2f0 and 45 at 3f0. Here
* the resistance rises with frequency as in a skin-effect ladder, so Q is 15
* at f0, 2f0 and 3f0 and stays within 14.9 to 15.3 between them. The DC
* resistance is 0.55 of the resistance at f0. The branch adds internal
* inductance, so a coil written as L acts as 1.104 L at f0, 1.081 L at 2f0 and
* 1.060 L at 3f0, and this inductance is not coupled to other coils.
.subckt pa_coil_loss a b l=1n

.param f0        = 2.45e9
.param reactance = {2*3.14159265*f0*l}

rdc      a    mid  {0.04052*reactance}    ; DC resistance
rskin    mid  b    {0.3595*reactance}     ; added resistance at high frequency
lskin    mid  b    {0.1144*l}             ; places the rise between f0 and 3f0

.ends pa_coil_loss
