..
   ---------------------------------------------------------------------------
   failures.rst  design failures met while building, with cause and fix
   ---------------------------------------------------------------------------

=============
Failure notes
=============

Each note names the block, what failed, its cause and its fix. Figures come
from the schematic benches named in each note.

1. Driver and input match
=========================

1.1 Replica offset did not track
   A replica skewed by a narrow 0.7 um PMOS sat 42 mV under the first
   inverter's threshold at tt but only 18 mV at ss_cold, because a narrow
   device tracks a wide one poorly. The replica is now an exact copy of the
   first inverter, and an rppd divider takes the bias 36 to 45 mV below it
   at all five corners (driver bench).

1.2 Chain stalled at ss_cold
   With 63 to 75 mV of offset and a 4 um by 8 um first inverter, g1 never
   switched at ss_cold. A smaller divider ratio and a 6 um by 12 um first
   inverter fixed it (driver bench, duty 48.9% at ss_cold).

1.3 Pumped stack node in a NOR enable
   A NOR enable with the signal PMOS on top of the PMOS stack let the inner
   node be pumped below ground when out1 fell, a 1.58 V pair at ff_cold. The
   enable is a NAND again.

1.4 Chain overshoot above the rail
   Every chain node overshoots the rail by 25 to 42 mV through its own
   gate-drain capacitance, 1.302 V at ff_cold. Moving the en device to the
   top of the NAND's NMOS stack cut the undershoot of the NAND output but not
   the overshoot. This stays open against the rail budget. The 1.32 V limit
   is met.

1.5 Wrong Q resistor on the shunt capacitor
   The shunt capacitor's series resistor was first 6.2 ohm (Q about 19)
   instead of 2.98 ohm (Q = 40). Corrected.

2. Bias
=======

2.1 Leg drain voltage did not track the reference diode
   With the sg13_hv cascode gated by en, the legs' Vds ran from 0.25 V to
   0.47 V over the corners while the diode sat near 0.38 V, and the spread
   of Id reached 1.526 to 1. The diode and the legs are now cascoded alike
   from a tap on the reference resistor (bias_dc bench, 1.444 to 1 then).

2.2 PMOS input cascode in triode
   The first cascode-gate diode (1 um by 4 um) set the gate too low, leaving
   the input cascode 0.1 V of Vsd at tt. A stronger diode fixed it.

2.3 Spread above budget after retuning
   Retuned to 32 uA, the 5 um by 16 um unit gave a spread of 1.517 to 1
   (ff_cold against ss_hot). A 10 um by 32 um unit at 1 uA, with the PMOS
   outputs at twice the input, gives 1.475 to 1 (bias_dc bench).

2.4 Operating point with en low fell back to a transient one
   With en low the mirror nodes float on leakage, and at ff_cold ngspice
   fell back silently to a transient operating point at the ramp's start
   (vbat = 0), which printed a negative off current. The bench now checks
   vbat after every operating point and stops with an error, and a 1e15 ohm
   shunt on every node lets the point converge.

2.5 Divider current from its Thevenin resistance
   The off current less the divider came out slightly negative because rppd
   is not linear against its body. The bench reads the current of the upper
   resistor itself.

3. Benches
==========

3.1 Nested variables in the trim test
   The trim linearity figure first indexed variables by a loop variable
   (id_code{$code}) and then a vector made before the operating points,
   which ngspice does not keep across plots. The bench names each code's
   current directly.
