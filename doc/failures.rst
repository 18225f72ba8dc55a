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
   the overshoot. Note 7.11 gives its cause on the extracted core and the
   sizes that bring it under 1.30 V.

1.5 Wrong Q resistor on the shunt capacitor
   The shunt capacitor's series resistor was first 6.2 ohm (Q about 19)
   instead of 2.98 ohm (Q = 40). Corrected.

2. Core, tank and balun
=======================

2.1 Floating transformer secondary
   A DC block at the cold end of the secondary left it with no DC path, and
   gmin stepping failed. The cold end is grounded directly. The secondary
   carries no battery current, so the DC block that the plan asks for on
   inductors returning to ground is not needed there.

2.2 Slow self-bias loop
   With R1 to R3 near 30 kohm, g3 needed more than 150 ns to settle. The drain
   peak rises about 2.8 V per volt of g3 while M3 is not fully on, which puts
   the loop gain of the detector near 1. R1 to R3 were cut to 4 to 5 kohm and
   the detector devices enlarged (core bench, g3 time constant then 18 to
   59 ns, still above the 20 ns target).

2.3 Collapse to a low bias state
   At ss_cold, and at tt with a 4 nH tank, g3 fell to about 1 V and the output
   below 10 dBm. The positive detector loop and the 0.6 to 0.8 V drop of each
   detector device allow a second, low state. A larger share of pk at g3 and
   640 um detector devices removed it at the time. The detector devices are
   now 2.4 mm (2.8 g) and the divider of note 5.2 replaced that share.

2.4 Steep split between M2 and M3
   A 0.5 V move of g3 moves about 0.75 V of stress between M2 and M3. With a
   1.2 pF Cg, M2 reached 3.93 V at ff_cold. Cg was raised to 2.6 pF, which
   balanced the split at ff at some cost in efficiency. Cg went back to
   1.35 pF with the bypass MIM of note 4.2, and is 1.0 pF since note 7.2.

2.5 Sag of g2 at the burst start
   Fed through 10 kohm into 9.6 pF, g2 dropped about 0.15 V at the burst start
   and recovered with a 96 ns time constant. The bias block's divider carries a
   MIM across its upper leg in the divider's ratio for this reason.

2.6 Threshold from the model's operating-point output
   The OSDI threshold output gave different values for the two identical
   halves. The core bench takes M3's threshold from a replica unit at
   100 nA per square instead.

2.7 Tank inductance
   A 2 nH tank cut efficiency to 29% and a 4 nH tank let the bias collapse
   (2.3), so 6.5 nH differential was chosen. The tank is 12 nH since note
   4.3.

2.8 Attempts at the burst-start stress
   The attempts below were run on the stress bench, or on a short copy of it
   (12 to 100 ns), at 3.3 V. Figures are the worst M3 pair at the burst start,
   then the steady state.

   a. MIMs across R1, R2 and R3 in the divider's ratio, Cg cut to 0.5 pF:
      4.48 V at tt, and g3 crept for 40 ns because M3's own gate capacitance
      sat uncounted in the lower leg.
   b. C1 of 5.7 pF with no Cg, hold capacitor 1.5 pF, R2 and R3 raised:
      3.61 V then 3.30 V at tt, 3.70 V then 3.49 V (M2) at ff_cold.
   c. All divider resistors cut by 3.2 with no bypass MIM: 4.58 V at tt,
      because the positive loop stretches the RC time.
   d. No hold capacitor, or Cg at 0.6 pF or less: 3.3 V or less at ff_cold,
      but the stack locked in a low state, 15.7 dBm at tt and 13.8 dBm at
      ss_hot 2.7 V. The g3 swing rides on pk through C1, the detector stops
      conducting and g3 stays low.
   e. A resistor across the detector, a resistor in series with C1, or a
      wider M3: each lost power at ss_hot or raised M2 to 3.66 V.
   f. C1 of 13 pF with 1.6 mm detector devices: 3.25 to 3.46 V at the five
      corners, sat at ss_hot 18.70 dBm.
   g. The same with 2.4 mm detector devices, the detector that pa_core
      keeps: 3.25 to 3.37 V, sat at ss_hot 18.50 dBm (sat bench, schematic).
      Its divider and Cg were changed again in notes 5 and 7.2.

2.9 Steady-state stress above its 3.25 V budget
   Three attempts did not bring the steady state under the 3.25 V budget of
   the plan (the 3.6 V limit is met): 3.33 V at ss_cold (attempt f), 3.37 V
   at ff_cold (attempt g), and 3.33 V with R2 and R3 cut by 10% and C1 raised
   to 17 pF. M3's gate-source drop at the drain peak is 1.20 V at ss_cold and
   1.04 V at ff_cold, and the MIM corner moves the g3 swing, so one divider
   ratio cannot serve both corners.

2.10 Two stable states at ss_hot
   At ss_hot and 2.7 V the startup burst settled at 2.53 V amplitude at the
   output (about 18.1 dBm), while the reference run and the sat bench reached
   2.64 V (18.5 dBm). A 1.5 pF hold capacitor did not remove the lower state.
   With the 12 nH tank of note 4.3 it fell to 2.41 V (17.6 dBm), below the
   18 dBm limit. Open, see the pending list.

3. Bias
=======

3.1 Leg drain voltage did not track the reference diode
   With the sg13_hv cascode gated by en, the legs' Vds ran from 0.25 V to
   0.47 V over the corners while the diode sat near 0.38 V, and the spread
   of Id reached 1.526 to 1. The diode and the legs are now cascoded alike
   from a tap on the reference resistor (bias_dc bench, 1.444 to 1 then).

3.2 PMOS input cascode in triode
   The first cascode-gate diode (1 um by 4 um) set the gate too low, leaving
   the input cascode 0.1 V of Vsd at tt. A stronger diode fixed it.

3.3 Spread above budget after retuning
   Retuned to 32 uA, the 5 um by 16 um unit gave a spread of 1.517 to 1
   (ff_cold against ss_hot). A 10 um by 32 um unit at 1 uA, with the PMOS
   outputs at twice the input, gives 1.475 to 1 (bias_dc bench).

3.4 Operating point with en low fell back to a transient one
   With en low the mirror nodes float on leakage, and at ff_cold ngspice
   fell back silently to a transient operating point at the ramp's start
   (vbat = 0), which printed a negative off current. The bench now checks
   vbat after every operating point and stops with an error, and a 1e15 ohm
   shunt on every node lets the point converge.

3.5 Divider current from its Thevenin resistance
   The off current less the divider came out slightly negative because rppd
   is not linear against its body. The bench reads the current of the upper
   resistor itself.

4. Amplifier benches
====================

4.1 Idle operating point after a transient
   The stress bench first solved the undriven operating points after its
   transient. ngspice then started from the driven state and settled on a
   point with 21 V across a detector junction and 10.3 V on M2 at ff_cold,
   which no circuit at rest can reach. The operating points now come first,
   and each one converged without the transient fallback (stress bench at
   ff_cold, idle hv pairs 3.21 V).

4.2 Burst start overstressed M3
   From the idle point, where g3 is a fraction of pk and pk is near vbat,
   the drain reached 7.2 V within the first cycles while g3 took R1 times Cg
   and more to rise. M3 carried 4.7 to 4.8 V (stress bench at tt and ff_cold,
   3.3 V). The records of the attempts are listed in 2.8. The fix is a MIM
   (C1, 13 pF) across R1 in about the divider's ratio, a smaller Cg (1.35 pF)
   and hold capacitor (0.73 pF), and 2.4 mm detector devices, so g3 follows pk
   within about 2 ns. The stress bench then gave 3.25 to 3.37 V at the five
   corners.

4.3 Burst stop overstressed M2
   When the drive stopped, the half whose turn came next never switched on
   again, and the tank current kept charging the other half's nb during its
   last high half-cycle, to about 5 V with M3 already off. M2 then carried
   3.99 V at ff_cold and 3.79 V at ff_hot (startup bench, 6.5 nH tank). A
   shortened copy of the startup bench at ff_cold gave 3.57 V with a 10 nH
   tank and 3.42 V with 13 nH, whose steady stress rose to 3.39 V. The tank is
   now 12 nH: startup gave 3.52 V at ff_cold and 3.38 V at ff_hot. The cost
   is 0.36 dB of output at ss_hot (sat bench, 18.50 to 18.14 dBm) and a
   steady M2 stress of 3.53 V at ff_cold (stress bench), and the low state of
   note 2.10 fell to 17.6 dBm, which the burst_end_power row now shows.

4.4 Nested variables in the trim test
   The trim linearity figure first indexed variables by a loop variable
   (id_code{$code}) and then a vector made before the operating points,
   which ngspice does not keep across plots. The bench names each code's
   current directly.

5. Second cut
=============

Figures in this section come from the schematic, from `signoff sim` of the
named bench and corner or from scratch copies of the core bench (both halves,
tank and balun, g1 driven by a square, the bias as ideal sources), as each
note says.

5.1 Low reading of the core bench
   The core bench read 16.44 dBm at ss_hot because it preset pk at 1.65
   vbat, about 1.2 V above its driven level, and pk then discharged through
   R1 and C1 for longer than the 80 ns run. From its own idle point the same
   circuit gave 18.78 dBm (scratch copy). The bench now starts from the idle
   point, and its operating point converges without the transient fallback.

5.2 Slow approach taken for a second state
   With g3 at 0.82 of pk, forcing g3 through a choke at ss_hot gave one
   crossing, between 2.4 and 2.7 V (scratch copy of the core bench), so the
   low burst end of note 2.10 was a slow approach and not a second state. In
   the low region pk rose by 0.5 to 0.7 V per volt of g3, and with the 58 ns
   of R1 against C1 the approach took well over 100 ns. The divider now
   gives g3 0.44 of pk, 0.44 of t and 0.12 of the drain's mean, with t at
   1.8 V from the trimmed current, and the states bench counts the crossings
   at every corner.

5.3 The mirror's compliance bounds the trim
   g3 lies between t and pk, and the PMOS mirror holds t at most about
   0.55 V under vbat. With most of g3 from t, t would have to sit above vbat
   at ss_hot. The share of t is therefore 0.44, and R3 is set so that code 15
   just fits under the compliance at 3.0 V. The output cascodes were widened
   for it (5.10).

5.4 Bias start after the supply ramp
   Legs of 10 um by 32 um at 1 uA and a PMOS output 31 times its input held
   t near 0.1 V for over 350 ns after the supply ramp at ss_hot (startup
   bench), and the burst after the ramp ended at 13.7 dBm. The mirror units
   are now 5 um by 4 um at 4 uA, the reference carries eight units, the
   PMOS mirror is short and 7.75 times its input, and the cascode gate pc is
   pulled down by 32 uA. The current reaches 82 to 98% of its settled value
   50 ns after the ramp (bias_dc bench, bias_start row).

5.5 Trim steps under drive
   The first trim bench stepped the code every 70 ns under drive and read
   0.10 V down and 0.20 V up at tt. A step of t reaches g3 through R2, which
   no MIM bypasses, in about 120 ns. Each code now runs from its own idle
   point.

5.6 C1 sized for the small-signal gate
   A C1 of 5.1 pF, sized to bypass R1 in the divider's ratio with 1.6 pF of
   M3 gate, left g3 to creep up by 0.3 V over 140 ns at ff_cold. Under drive
   M3's gate counts for several pF, and C1 is now 12 pF.

5.7 First cycles of a burst at ff_cold
   With the switched detector wells (5.9) pk no longer gains the junction
   current in its first cycles, and M3 reached 3.63 V in the third half
   cycle of the stress bench at ff_cold while g3 still sat near its idle
   level, 1 V under its driven one. An 18 pF C1 gave 3.595 V. A 100 kohm
   resistor from the drain to g3 lifts g3 at idle by about 0.3 V, and the
   stress bench then gave 3.55 V.

5.8 Lower drain load
   Retuning the balun from 72 to 60 ohm at each drain gave 0.66 dB more at tt
   but 0.07 dB at ss_hot (sat bench), where the conduction of the stack and
   not the drain swing limits the power. It was kept.

5.9 Detector wells
   With each well on its device's gate and drain, the source-to-well
   junction forward-biased by the diode's whole drop while pk recharged, 0.69
   to 0.81 V at the five corners (stress bench), and a resistor in series
   with the detector dropped pk until M3 reached 3.95 to 5.07 V (scratch
   copies). Each well is now switched to the higher end of its device, and
   the stress bench gives 0.21 to 0.24 V at ff_cold. The kit's model leaves
   out the well-to-substrate capacitance, which in a scratch copy raised the
   switched wells' forward voltage to at most 0.41 V.

5.10 Trim linearity lost with narrow cascodes
   Output cascodes cut to eight units with the input cascode at four left the
   input and output at different current densities, and a pc diode at 32 uA
   pushed the mirror into triode. The trim departed from its line by 2.3 LSB
   (bias_dc bench). The input cascode now runs at the outputs' density and
   the outputs have sixteen units.

5.11 States bench runs
   Restarting the transient at each forced level stalled at the first step
   at ss_hot (timestep too small), and an edge of g1 at the operating point
   did the same. The forced levels are now steps of one transient, and the
   first edge waits one period.

5.12 Coil loss model
   A resistor across each coil raised the transformer's loss from 0.97 to
   1.15 dB, because it sees the mutual voltage. A series skin-effect branch
   replaced it, and its internal inductance, which acted as leakage (78 + j13
   ohm at f0), was matched by raising the coupling factors by 1.104. With
   the traps left as they were, M2 reached 3.68 V at ff_cold, and a 12 ohm
   2f0 trap brought it to 3.52 V. The old 217 ohm at 3f0 cannot be reached at
   Q = 15 (outnet bench).

5.13 Ground inductance case
   The stab bench first judged one half only in its on state, where g1 is at
   vdd and the stack conducts 60 mA in triode with d near 0.2 V, so M1 to M3
   have little gain. 1 nH in series with Cg left both figures positive at
   every corner: 0.053 ohm at g3 and 0.41 to 0.63 ohm at nb (stab bench,
   schematic, commit a1f4bdc), and no value from 0.1 to 30 nH made either
   negative. A passive branch from g3 to ground adds no negative conductance
   at g3, so the figure at g3 only falls to the MIM's own 55 mohm at the
   branch's series resonance. The grid of 50 points a decade also missed the
   narrow dip at nb, which it gave as 0.84 ohm against 0.50 ohm at tt. A
   bench cannot put an inductance in the half's own ground return, because
   ngspice joins every node named gnd, the core's ground port included, to
   node 0, so the case is a patch of pa_core that acts only on the schematic.

   The bench now also holds the stack in its active state, with d at vbat and
   the same current, where M1 to M3 are in saturation, and the
   stability_nb_active row judges nb there on a grid of 1000 points a decade.
   Without the inductance that figure is 1.32 to 1.35 ohm on the schematic
   and 0.71 to 0.78 ohm on the extracted core. With 1 nH in series with Cg it
   fell to -7.2 ohm (ff_hot) to -19.6 ohm (ss_cold) at 5.4 to 5.9 GHz
   (schematic). 0.5 nH left 1.62 to 1.64 ohm, and 1.5, 2 and 3 nH gave -0.85
   to -27.9 ohm. The planted case (tests/faults/ground_inductance.patch)
   uses 1 nH and is run at tt by tests/test_ground_inductance.py. The quiet
   bench with 1 nH in series with Cg showed no oscillation, 9.7e-9 nW at tt,
   9.7e-20 nW at ss_cold and 6.9e-7 nW at ff_cold (schematic, commit a1f4bdc
   with the patch), against 1.1e-8 nW at tt without it, because with no drive
   M1 is off.

   In the same active state the least real part at g3 is -0.03 ohm at
   ff_cold to -0.13 ohm at ss_hot on the extracted core, at 4.7 to 5.2 GHz,
   and 0.16 to 0.34 ohm on the schematic (commit a1f4bdc). The bench prints
   it as stab_g3_active_min_re_ohm, and no row judges it yet. Copies of the
   bench on the schematic with d held at vbat through a coil and g1 fixed
   showed the same at higher currents: at tt g3 fell to -0.62 ohm near 1.2
   GHz with g1 at 1.0 V (190 mA), and to -1.5 ohm with g1 at 1.1 V (210 mA),
   while 0.45 to 0.95 V left 0.03 to 0.38 ohm. Under drive the stack passes
   such states only during the edges of g1, and whether they matter there is
   not yet settled.

   On commit 5cfb7e6 the stab bench gave -0.095, -0.093, -0.134, -0.027 and
   -0.070 ohm at tt, ss_cold, ss_hot, ff_cold and ff_hot on the extracted
   core, and 0.226, 0.188, 0.156, 0.339 and 0.302 ohm on the schematic. The
   impedance at g3 at ss_hot is given in the following table, from copies of
   the bench's deck at ss_hot with a linear sweep in the active state. It
   stays capacitive from 1 to 10 GHz on both netlists, so its imaginary part
   has no zero where the real part is negative, which a one-port oscillation
   at g3 would need. On the extracted core the real part is negative from
   4.39 to 5.06 GHz, where the imaginary part lies between -8.7 and -6.8 ohm.

   =========  ==============  ==============
   f, GHz     Extracted, ohm  Schematic, ohm
   =========  ==============  ==============
   1          1.65 - j34.4    2.30 - j38.1
   2          4.09 - j17.1    4.62 - j18.4
   3          0.98 - j13.4    1.75 - j14.9
   4          0.21 - j9.7     0.66 - j10.9
   4.5        -0.06 - j8.4    0.27 - j9.4
   4.75       -0.13 - j7.7    0.16 - j8.6
   5          -0.05 - j7.0    0.22 - j7.8
   6          1.00 - j4.9     0.96 - j5.4
   8          0.78 - j5.3     1.74 - j5.9
   10         0.41 - j4.2     1.08 - j4.9
   =========  ==============  ==============

   The dip lies at the series resonance of the 2f0 traps on the drains, which
   hold d near AC ground there, and it moves with the capacitor corner. With
   the trap resistors raised to 1 kohm the dip vanished, and the least real
   part at ss_hot was 0.151 ohm, at 20 GHz. With d held, M3 acts as a
   follower from g3 into nb, which is capacitive above 2 GHz in this state
   (6.6 - j3.5 ohm at 4.7 GHz), and a follower with a capacitive source load
   shows a negative input resistance. M3's gate-drain capacitance works
   against it. The extracted wiring raises the figure as a whole, from -0.283
   ohm without any of it, and what turns the sign is the writing of the
   extracted M3. With pre_layout at 0, as for every extracted device, the kit
   drops 10 nm of gate overlap and the outer fringe (note 6.8), and at the
   active point of ss_hot M3 has 398 fF of gate-drain capacitance against 722
   fF for the same fingers with pre_layout at 1 and 541 fF for the
   schematic's units. The following table gives the figure at ss_hot for
   copies of the extracted deck with one change each.

   ========================================================  ==========
   Change to the extracted core                              Least, ohm
   ========================================================  ==========
   none                                                      -0.134
   no wiring capacitance                                     -0.283
   M3 with pre_layout at 1                                   0.203
   M3 written as the schematic's units, pre_layout at 0      -0.016
   M3 written as the schematic's units, pre_layout at 1      0.148
   M2 with pre_layout at 1                                   -0.323
   92 fF more from g3 to d                                   -0.039
   200 fF more from g3 to d                                  0.065
   200 fF more from g3 to nb                                 -0.116
   200 fF more from nb to ground                             -0.273
   ========================================================  ==========

   An ideal resistor raised the figure at ss_hot by 0.11 ohm for each ohm in
   series with C1, by 0.084 in M3's gate and by 0.063 in series with Cg.
   Three resistors were then drawn in pa_core and judged, each with `make
   build/extracted/pa_core_merged.spice`, `signoff run signoff/pa_core.toml`,
   the stab bench at every corner, the sat bench at ss_hot and 2.7 V and the
   stress bench at ff_cold and 3.3 V (uncommitted states of commit 5cfb7e6,
   extracted core). Rc was an 8 um by 3 um rsil between g3 and C1's bottom
   plate, Rg a 60 um by 0.5 um rppd between Cg's bottom plate and ground, and
   Rm a 40 um by 13 um rsil between g3 and M3's gates. The results are in the
   following table, which gives the least real part at g3 over the five
   corners, the output power at ss_hot and the largest sg13_hv and sg13_lv
   pairs at ff_cold.

   ===============================  ================  =====  =====  =====
   Resistor, value at tt            Least, ohm        dBm    hv, V  lv, V
   ===============================  ================  =====  =====  =====
   none                             -0.134 to -0.027  18.83  3.540  1.418
   Rc, 3.8 ohm in series with C1    0.293 to 0.419    18.84  3.594  1.419
   Rg, 3.3 ohm in series with Cg    0.089 to 0.145    18.79  3.534  1.420
   Rm, 2.5 ohm in M3's gate         0.224 to 0.398    18.86  3.580  1.422
   ===============================  ================  =====  =====  =====

   Each resistor made the figure positive at every corner, and none was kept.
   Rc lies in the path by which the detector's charge reaches g3 at the first
   drain peak of the stress bench, where g3 and nb were then 71 and 67 mV
   lower and M3's drain-source pair rose. The same deck with Rc shorted gave
   3.543 V. With Rm the first drain peak was 36 mV higher. Rg carries Cg's
   current at f0, about 10 mA rms at ss_hot, and left the output power under
   the project's 18.8 dBm. It also damps the planted 1 nH in series with Cg,
   which then left nb at 1.58 ohm at tt (copy of the schematic stab deck).
   The signoff run passed with Rc, and its core bench gave 19.50 dBm at
   ss_hot against 19.51 dBm without it. With Rg the DRC failed on metal space
   between the end vias of its short resistor, and with Rm the missing-via
   fault was not caught, because it removes the via of the g3 spine and M3's
   gates then have a spine of their own behind Rm. Copies of the signoff
   decks with the extracted netlist edited showed the same trade. 15 ohm in
   series with Ch gave 18.73 dBm, and 150 fF from d to g3 gave 3.496 V but
   18.51 dBm. Every damping tried trades M3's stress at the start of the
   drive against the power at ss_hot, and the figure stands in
   signoff/pending.

5.14 Driver duty at a crossing
   At slow devices, -40 C, 1.14 V and bcs passives (ss_cold_low_bcs), g1 was
   high for 42.7% of the cycle (make crossings, driver bench), against 45 to
   55%. The bcs rppd lowered the first gate's termination from 110 to 94 ohm
   and the first-gate amplitude from 0.442 to 0.412 V, and with slow devices
   at -40 C and 1.14 V the duty falls steeply with that amplitude. The duties
   of the seventeen corners spanned 42.7 to 53.7%, more than the 10 points of
   the limit, so a change that moves every corner alike cannot mend it. The
   variants below were run in copies of the project on the driver bench, and
   those that held the duty also on the stress bench at ff_cold and 3.3 V
   (extracted core, cells of commit c4a71c2).

   a. A longer rppd (1.45 um) alone gave 45.8% at the crossing, but the first
      inverter reached 1.328 V at ss_hot_high_wcs, over 1.32 V.
   b. xm2n at 8 um alone gave 55.2% at the crossing and 61.0% at
      ss_hot_high_wcs. Sizes in the chain move every corner the same way.
   c. An NMOS (4 um, gate at vdd) across a 1.6 um rppd, with xm2n at 14 um,
      gave 46.7 to 53.5% at every corner. The NMOS conducts more while the
      gate is below the bias, so it lifted the gate's mean by 47 mV at
      ff_cold under rated drive plus 3 dB. After the drive stopped, the gate
      stayed above the threshold for about a nanosecond longer, g1 gave one
      more pulse, and M3 reached 4.73 V at the stop (3.505 V before).
   d. The same NMOS with a 4 um PMOS (gate at ground) beside it and xm2n at
      13 um gave 46.7 to 53.8%, but the lift was still 24 mV at ff_cold, g1's
      last pulse after the stop was 22 ps longer, and M3 reached 3.627 V at
      the stop.
   e. A PMOS of three times the NMOS's width (12 um against 4 um, gate at
      ground) beside the NMOS, across a 1.8 um rppd, with the chain unchanged.
      The pair conducts about equally on both half-waves, so the gate's mean
      stays within 9 mV of the bias, and it conducts more with fast devices,
      so the termination is 97 ohm at ss_cold_low_bcs and 80 ohm at ff_cold.
      The driver bench gave 47.4 to 54.1% over the five corners and the
      twelve crossings and the first inverter at most 1.300 V, five mismatch
      samples at tt 52.2 to 54.8%, and the stress bench at ff_cold 3.539 V on
      the sg13_hv pairs and 1.382 V on the sg13_lv pairs, and the sat bench at
      ss_hot 18.78 dBm.

   Variant e was sized on the driver before its PMOS were written as units
   (note 7.10), which took 2.1 points of duty at the crossing, and before the
   doubled replica (note 7.8). It went into the cells unchanged in size
   (commit 0dbff18, with the coarser units of note 7.10), and the driver
   bench gave 50.3 to 53.5% at the five corners and 46.7 to 53.9% at the
   twelve crossings, where the cells before gave 40.6% at ss_cold_low_bcs.
   The first inverter's largest pair was 1.300 V (ss_hot_high_wcs), and five
   mismatch samples at tt gave 51.8 to 53.4%. The termination is 95 ohm at
   tt, 98 ohm at ss_cold_low_bcs and 81 ohm at ff_cold, and under rated drive
   plus 3 dB the gate's mean lay 7 mV under the bias at ff_cold (stress
   bench). The input return loss at the slow corners fell from 22.2 to about
   19.4 dB, against 10 dB. Five samples of the sat bench at tt gave -0.11 to
   0.27 dB between the drains and skews of -3.77 to 1.08 deg. The pair's own
   offsets do not set the wider figure, because with them scaled to zero the
   skews of seeds 1 to 20 in the deck of note 7.10 moved by at most 0.2 deg.
   Its two instances come before the chain, so each seed draws other offsets
   for the chain. The sat bench gave 18.88 dBm at ss_hot and 2.7 V
   against 18.83 dBm, and at tt 21.57 dBm, 18.56 dB of gain and 31.6% PAE as
   before. The stress bench at ff_cold and 3.3 V gave 3.539 V on the sg13_hv
   pairs, 3.432 V after the stop, and 1.415 V on the sg13_lv pairs, against
   3.540, 3.481 and 1.418 V. The driver bench ran in a copy of the project
   with the same devices, and the other benches on that commit. Note 7.11
   then changed two sizes of the chain, and the figures of the present cells
   are given there.

6. Layout of the core
=====================

6.1 Cb over the largest MIM device
   An 80 um by 80 um Cb is 6400 um2, over the 5625 um2 that MIM.g allows for
   one MIM device. Cb is now four 40 um by 40 um MIMs (m=4), the same 9.6 pF.

6.2 g3 shorted to d between the spines
   The spines first stood in the order in which the rows met their nets, so
   the g3 spine lay beyond the d spine, and the stack's g3 lines crossed the
   detector's d lines in Metal2. LVS found g3 and d joined. The nets that the
   stack and the detector share now have their spines in the middle.

6.3 DRC of the first layout
   Three rules failed once. The pSD of neighbouring detector units lay 0.04 um
   apart (pSD.b), so each row has one pSD. The top plates of a MIM group lay
   1.38 um apart (TM1.b), so the MIMs of a group are 1.4 um apart on one
   Metal5 plate. Via2 arrays of stack and detector lines that overlapped on
   the shared d spine lay too close (V2.b), so the lines of a net that meet on
   its spine are joined there under one array.

6.4 Stress margin taken by the layout
   On the first extraction the sg13_hv pair at ff_cold and 3.3 V rose from
   3.533 V (schematic) to 3.621 V (stress bench), over the 3.6 V limit. No
   single capacitance caused it. Taking groups of capacitances out of the
   netlist moved M2's pair in the core bench by 3 to 33 mV each, the most
   for nb to gnd and g2 (129 fF together) and for g3 to gnd (344 fF). Three
   changes brought the pair to 3.597 V. Each stack drain lands on the band
   away from its gate line, which cut g3 to d from 148 to 62 fF and g2 to nb
   from 141 to 60 fF. The detector sources take the outer strips, as the
   kit's model assumes when it computes junction areas. The buses and spines
   are only as long as their connections need, which cut the wiring from
   3155 to 2949 fF. The margin is 3 mV, and the rest belongs to the bias
   network (note 2.9). The figures of this note come from the first cut of the
   bias network, before the changes of section 5. Note 6.8 puts M3's drain
   back next to its gate line.

6.5 Top plates of C1's group
   C1 became two 63.2 um MIMs, and the kit's PCell draws the top plate of
   that size 0.10 um inside the MIM, against 0.47 um at 40 um. The 1.4 um gap
   of a group left C1's top plates 1.60 um apart, under the 1.64 um of TM1.b.
   The gap inside a group now follows the PCell's top plate.

6.6 Stress bench without its well currents
   The stress bench saves the detector well currents by the schematic's
   device names, and the merged extraction kept Magic's names (X0 and so on).
   On the extracted core ngspice found no vector to write, and the stress run
   at ff_cold gave no figure. The merge now names each merged transistor after
   the schematic device on the same nets, and fails when a device has no
   single match or its total width differs.

6.7 Metal4 shield wider than 30 um
   One Metal4 plate under C1 (note 6.8) needed slits (Slt.c). The shield is
   now strips of 29 um with 1 um between them.

6.8 Burst start on the extracted core
   With the well switches, the 100 kohm drain resistor and the new divider
   drawn, M3 reached 3.702 V in the first half cycle of the stress bench at
   ff_cold on the extracted core, against 3.561 V on the schematic, over the
   3.6 V limit. The figures of this note are M3's largest pair in the first
   2 ns of copies of that bench run with ngspice. The wiring is not the main
   cause: without any extracted capacitance M3 reached 3.720 V. The kit's
   hv nmos model drops its outer gate fringe when pre_layout is 0, as the
   extracted transistors are written, and the kit's Magic rules leave the
   gate regions out of the parasitic capacitances, so that fringe is in
   neither. The extracted M3 with pre_layout at 1 gave 3.574 V.
   Taking groups of capacitances out showed g3 to gnd (338 fF) to cost most,
   95 mV, while the couplings of g3 to d and of the detector nets helped.
   Four changes cut g3 to gnd to 219 fF and raised g3 to d from 65 to 156 fF.
   The stack rows lie 3 um apart, so a gate line no longer runs 0.45 um from
   the next row's tap. The g3 bus lies between the d and pk buses instead of
   next to gnd. A Metal4 shield on pk under C1 turns the substrate
   capacitance of C1's bottom plate into capacitance across C1. M3's drain
   lands on the band next to g3's line. The stress bench then gave 3.657 V
   (`signoff sim`, extracted), still over the limit. The row stays open, and
   a fix needs the schematic or the model terms of the extracted devices.

6.9 na after the burst stop on the extracted core
   After the drive stops at ff_cold, nb of the last driven half rings while
   M1 is off, and the extracted core's 211 fF from na to nb lifts na to
   1.386 V, against 1.304 V for the largest sg13_lv pair on the schematic
   (stress bench, first layout of these changes), over the 1.32 V limit.
   Without that capacitance na stayed at 1.22 V in a copy of the bench with a
   20 ns burst. By the coefficients of the kit's Magic rules, about 100 fF of
   it lies between the interleaved source and drain strips of M2's fingers,
   which every layout of M2 has, and about 40 fF between M2's two band lines,
   0.4 um apart. After the changes of note 6.8 the stress bench gave 1.369 V.
   The row stays open.

7. Third cut
============

Figures in this section come from `signoff sim` runs of the named bench and
corner with pa_core extracted from its layout, unless a note says otherwise.
Where a note compares variants of pa_core, each variant was drawn, extracted
and merged by `make build/extracted/pa_core_merged.spice` in its own copy of
the project.

7.1 Restart after 50 ns overstressed M3
   The CI run of commit 46bb264 gave 4.17 V on M3 in the startup bench at
   ff_cold, and a run at tt gave 3.76 V, both at the restart of the burst
   after 50 ns without drive, against 3.6 V. The first burst after the
   supply ramp gave 3.59 V at ff_cold and 3.26 V at tt. In the pause g3 kept
   most of its driven level, because the divider's time constant was over
   100 ns, so the stack conducted fully in the first on phase of the restart
   and the drain network's current built up from rest: the first drain peak
   reached 7.79 V against 7.09 V in the steady state, while nb and g3 reached
   their steady peaks (3.67 V and 4.75 V). After the supply ramp g3 starts
   from its idle level, 2.0 V, and M3 limits the first on phase, so the first
   drain peaks are 5.4 and 6.2 V. Codes 4, 8 and 12 (g3 lower and higher by
   about 0.2 V) gave 4.26, 4.17 and 4.07 V at the restart (startup bench at
   ff_cold with the maximum step at 5 ps, copies of the project). With Cg and
   R1 of note 7.2 the restart gave 3.87 V. The fix is a divider about four
   times lower in resistance, so that pk and g3 fall back toward their idle
   levels within about 25 ns; the restart at ff_cold then gave 3.52 to 3.63
   V, 3.583 V with the values now in pa_core (table of note 7.2). The lower
   divider loads the detector four times more, so pk sags and the power at
   ss_hot depends more on R1 and R3.

7.2 Cg and R1 moved for M3's stress and the power at ss_hot
   With the layout of note 6.8 the stress bench gave 3.658 V on M3 at
   ff_cold and the sat bench 18.80 dBm at ss_hot 2.7 V, where the project's
   rows ask for 3.45 V and 18.8 dBm. A smaller Cg lets g3 follow more of the
   drain swing, so nb rises further in the off phase and M2 takes more of
   the stack's voltage, but it lowers g3 at the drain trough, where M3's
   overdrive limits the power at ss_hot. A smaller R1 holds g3 nearer pk,
   which lifts g3 at the trough and its mean. Variants with the divider of
   30 kohm R2 and 100 kohm drain resistor (stress bench at ff_cold, 3.3 V,
   rated drive plus 3 dB; sat bench at ss_hot, 2.7 V):

   ==================  ==========  ==========
   Cg, R1              M3, V       Power, dBm
   ==================  ==========  ==========
   1.35 pF, 30 k       3.658       18.80
   1.0 pF, 30 k        3.569       18.62
   0.8 pF, 30 k        3.515       18.46
   1.0 pF, 20 k        3.566       18.75
   1.0 pF, 15 k        3.563       18.83
   0.8 pF, 15 k        3.509       18.72
   ==================  ==========  ==========

   The 1.0 pF, 15 kohm variant gave 3.505 V at tt and 3.548 V at ss_cold
   (3.67 and 3.69 V before), one crossing in the states bench at each of
   the five corners, and 3.87 V on M3 at the restart of note 7.1. With the
   divider four times lower in resistance, R1 and R3 set the balance
   between the power at ss_hot, the stress at the burst stop at ff_cold and
   the restart (startup bench at ff_cold). All rows have Cg at 1.0 pF, and
   all but the first the g2 change of note 7.6:

   ================================  ============  ==========  ==========
   R1, R2, drain resistor, R3        stress, V     Power, dBm  restart, V
   ================================  ============  ==========  ==========
   3.75 k, 7.5 k, 25 k, 2.8 k        3.517         18.48       3.634
   3.75 k, 7.5 k, 25 k, 2.8 k        3.517         18.47       not run
   2.25 k, 4.5 k, 15 k, 2.8 k        3.516         18.47       3.523
   2.5 k, 7.5 k, 25 k, 3.4 k         3.616 (stop)  18.83       3.555
   3.75 k, 7.5 k, 25 k, 3.1 k        3.531         18.60       3.617
   3.1 k, 7.5 k, 25 k, 3.2 k         3.539         18.74       3.583
   ================================  ============  ==========  ==========

   The last row is pa_core now, so g3 takes 0.65 of pk, 0.27 of t and 0.08
   of the drain's mean. It keeps 0.74 dB over the specification's 18 dBm at
   ss_hot and 17 mV under 3.6 V at the restart at ff_cold. The output power
   at ss_hot stays under the project's 18.8 dBm and M3 over its 3.45 V, and
   both rows stay open.

7.3 na after the burst stop, with g2 lowered
   na's lift after the stop (note 6.9) rides on g2 less M2's threshold. With
   Cg and R1 of note 7.2, g2 at 0.5625 of vbat (7 and 9 segments) gave 1.352
   V at ff_cold and 1.379 V at ff_hot, and at 0.55 (9 and 11) 1.325 and 1.351
   V, against 1.32 V (stress bench), where 0.579 gives 1.381 V at ff_cold.
   Lowering g2 costs power at ss_hot, and a ratio that met 1.32 V at ff_hot
   would be near 0.53. g2 stays at 0.579. Open.

7.4 Operating point of the stab bench at ss_cold
   signoff noted that the stab bench's operating point at ss_cold converged
   only through ngspice's transient fallback. gmin stepping met a singular
   matrix at a node between two segments of the extracted R1, and the
   fallback left g3 at 2.00 V, 0.26 V under its DC level. Nodesets from the
   on state did not help. A 1 Tohm shunt on every node (rshunt) lets the
   point converge directly: g3 2.26 V, and the least real part at g3 0.355
   ohm where the fallback point gave 0.338 ohm.

7.5 CI time
   The clean-clone CI run of commit 46bb264 took 4049 s, 3417 s of it in
   the specification runs of pa.toml and 608 s in the swapped-divider fault,
   which reran the sat bench at 2.7 V at every corner. Four changes cut it.
   The fault is aimed at a new g2_divider row on the bias_dc bench, which
   runs in seconds. The stress_lv_margin row now holds at 3.3 V like the
   other stress rows, which removes three stress runs at the corners' own
   supplies. reltol is ngspice's default 1e-3, which gave the same figures
   as 1e-4 within 0.003 dB (sat at tt) and 0.1 mV (stress at ff_cold) in 0.5
   to 0.8 times the time. A larger maximum time step (5 ps against 2 ps)
   made the sat bench slower at reltol 1e-4 and was not kept. In the CI run
   of commit 42b8a18 signoff started the startup bench, the longest, after
   the runs of sat and stress, 15 minutes into the specification; listing it
   first in pa.toml did not change that order, and it is listed in its old
   place again. That run took 40.6 minutes in all (section 3.7
   of the README), over the 30 minutes that CI aims at.

   The sat bench takes its 2 ps maximum step at every point, so its time
   goes with the step. A 3 ps step gave 0.005 dB more output power and 19
   mV more drain peak at tt, and 4 ps 0.014 dB and 46 mV (sat bench at tt,
   3.0 V, copies of the project). The output power of the CI run of commit
   42b8a18 was within 0.001 dB of its final value from 170 ns on at every
   corner and in every mismatch sample, so the sat bench now runs to 180 ns
   with a 3 ps step, about half its former time. The startup bench's
   reference run was within 0.001 dB of its final value from 220 ns on and
   now runs to 200 ns. The stress and startup benches keep 2 ps, because
   their stress figures have as little as 17 mV of room. A 4 ps step in the
   states bench moved the state by 15 mV for a fifth of its time, and 3 ps
   in the trim bench moved g3 by 6 mV, so both kept 2 ps then (the trim
   bench takes 3 ps since, below). signoff starts the runs in the order of
   the rows, the locked rows first, so the trim row leads the project's
   rows. The CI run of commit 5e2906d
   took 42.8 minutes with one or two other simulations on the machine, and
   its startup runs 25 minutes each against 16 before, because the driver's
   PMOS written as units (note 7.10) added 26 transistor instances to every
   amplifier bench. Note 7.10 now splits them more coarsely.

   The file times of that run's folders showed where its 40 minutes of
   specification runs went. The fifteen sat runs took about 5 minutes each
   and the five stress runs 7, and signoff started the startup runs, 24
   minutes each, only 10 to 17 minutes in, once those had ended. Every
   instance is evaluated about three times a time point whatever its
   state, so a run's time goes with its time points and instances, and a
   tighter or looser reltol changed the Newton iterations of a 20 ns sat run
   by less than 3%. The following cuts were made, each checked against the
   runs before it.

   - The startup bench's restarted burst settles within 4 ns at every
     corner and now runs for 40 ns, and its reference run runs to 150 ns
     with a 3 ps step. At ss_hot the burst ended 0.023 dB and the restart
     0.045 dB under the reference (against 0.034 and 0.015 dB), and at
     ss_cold by less than 0.02 dB. A step between, with a 60 ns restart and
     a 180 ns reference, moved every figure at tt and ff_cold by less than
     0.02 dB, and the stress figures of the burst and the restart not at all
     (3.588 V at ff_cold). The runs took about 16 minutes beside four other
     simulations, against 24.
   - The quiet bench bounds its step at 20 ps, against 5 ps, since nothing
     is driven. Its idle currents moved by less than 0.001 mA and its
     output residue stayed under 3.2e-6 nW, in under a minute a corner
     against 3.6 minutes.
   - The trim bench takes 3 ps, which lifts g3 by 6 mV at every code and
     moved its steps by less than 0.3 mV, in 10 minutes against 17.
   - The states bench, 6 minutes a corner, now runs outside CI as make
     states, with its row in sweeps/states.toml.
   - The two configurations run side by side, so the core's few minutes
     fall on cores that the amplifier's runs leave idle near their end.

   With these cuts and the coarser units of note 7.10, the clean-clone CI
   run of commit 3485129 took 25.5 minutes, with two other ngspice runs on
   the machine for part of it. Its startup runs took 12 to 14 minutes and
   started 7 to 13 minutes in.

7.6 g2 left high by the supply ramp
   The bursts after the supply ramp ended 0.40 dB above the reference run at
   ss_hot (burst and restart, startup bench, with Cg and R1 of note 7.2),
   against 0.1 dB. At the end of the ramp g2 sat at 0.62 of vbat at ss_hot
   and at ff_cold, and under drive it stayed 0.12 V above the reference run's
   level, 1.65 against 1.54 V at ss_hot, because the divider's 2.5 us time
   constant keeps what the ramp leaves. The feed-forward MIM was sized for a
   27 pF load, the gate capacitance of both M2 that the gate_z bench gives
   and their decoupling MIMs, and a capacitive ratio of 0.62 means the ramp
   sees 22.7 pF. Sized for 22.7 pF (23 MIM units), the burst and the restart
   ended -0.010 and +0.013 dB from the reference at ss_hot, and +0.001 and
   -0.007 dB at ss_cold.

7.7 Trim range given up for the stress
   g3's share of t fell from 0.44 to 0.30 with R1 halved (note 7.2), and the
   trim bench at tt then gave 0.24 V down and 0.17 V up, against 0.3 V each
   way, where the previous divider gave 0.35 and 0.22 V. Two changes of the
   bias block that lower the current at code 0 and keep it at code 8 were
   tried in copies of the project, bias_dc bench: a fixed leg of four units
   with the output mirror at 10.3 times (t at code 0 about 0.56 V, 0.39 V of
   trim down by estimate), and weights of 2, 4, 8 and 16 units with the
   output mirror at 5.2 times. Both met the current and linearity rows but
   took the current 50 ns after the supply ramp below 80% of its settled
   value at code 0 (54 and 70% at ss_cold). Neither was kept, and the trim
   rows stay open.

7.8 First gate's bias after the supply ramp
   The burst after the supply ramp settled in 70.2 ns at ss_cold (startup
   bench, commit c4a71c2), against the project's 60 ns. The following table
   gives the p half of that run in windows of four cycles from the burst
   start, with the envelope against the reference run's final amplitude, the
   duty of g1 and the mean of the first gate (Gate). The n half agrees
   within 8 mV and 0.2 points once g1 switches.

   =========  ========  =======  =======  =====  =====  =====  =====
   After, ns  Envelope  Duty, %  Gate, V  g2, V  t, V   pk, V  g3, V
   =========  ========  =======  =======  =====  =====  =====  =====
   0          0         0        0.265    1.569  0.43   1.60   1.41
   20         0         0        0.403    1.571  0.89   1.63   1.43
   40         0         0        0.464    1.579  1.32   1.74   1.60
   60         0.72      36.6     0.495    1.565  1.60   2.46   2.23
   80         0.94      44.3     0.511    1.564  1.72   2.81   2.51
   195        1.01      49.3     0.528    1.561  1.73   2.82   2.51
   =========  ========  =======  =======  =====  =====  =====  =====

   g2 had settled before the burst. g1 did not switch for the first 45 ns,
   and pk and g3 rose only once it did, reaching their levels about 30 ns
   later. At 60 ns the first gate was still 33 mV low and the duty 13 points
   short. The bias charges its own 9.6 pF MIM and the match's 8 pF DC block
   from the replica through the offset resistor. With slow devices at -40 C
   it trailed the supply ramp and then approached its level with a time
   constant of about 30 ns, and the first inverter does not toggle at ss_cold
   while its bias is more than about 60 mV low. The bias block's current (t)
   started about 15 ns after the ramp and did not set the figure.

   Two copies of the replica and of its divider halve the source resistance
   and keep every DC level. The first gate then started the burst at 0.36 to
   0.39 V, g1 switched about 15 ns into it, and the settling fell to 32.7 ns
   at ss_cold and from 46.5 to 21.6 ns at ss_hot. Three copies gave 22.4 ns
   at ss_cold (scratch copy of the bench with the ramp and the first burst
   only, against the reference of the run above, where two copies gave the
   same 32.7 ns). Two copies are kept. The second one adds 0.15 mA to each
   driver at tt and 0.35 mA at ff_hot (idle operating point of one driver),
   and the idle current at ff_hot rose from 3.42 to 4.13 mA (quiet bench)
   against the 5 mA budget of the design review. The restart at ff_cold gave
   3.583 V on M3 as before, the burst and the restart at ss_hot ended +0.096
   and +0.109 dB from the reference against +0.096 and +0.108 dB, and the sat
   bench at ss_hot and 2.7 V gave 18.74 dBm as before. The largest sg13_lv
   pair of the startup bench fell from 1.304 to 1.205 V at ss_cold, where it
   lies in the driver, and from 1.268 to 1.181 V at ss_hot. The driver bench
   moved by at most 0.03 points of duty and 0.5 mV on the first inverter at
   the five corners, and five mismatch samples at tt gave 52.7 to 54.4%
   against 52.8 to 54.3%. The figures after the change come from commit
   42981e0. Those before it come from commit c4a71c2 or from the CI run of
   commit 42b8a18, which has the same cells.

7.9 g2 pulled down by the drive
   The burst after the supply ramp kept rising through its last 80 ns at
   ss_hot, from 0.013 to 0.096 dB above the reference run, and ended apart
   from it because g2 did (startup bench of the CI run of commit 42b8a18:
   1.555 V against 1.536 V). The first cycles of a burst take charge from g2
   into M2's gate, about 25 mV, and the 160 kohm divider with its
   feed-forward MIM gave it back with a time constant near 10 us. Every
   bench ended its run with g2 below its DC level by an amount that depended
   on what came before the drive, and a burst longer than the benches
   reaches the DC level. The sat bench with g2 forced to its DC level through
   1 ohm gave 18.89 dBm at ss_hot 2.7 V against 18.74 dBm, and the stress
   bench at 3.3 V gave 3.539 V (ff_cold) and 3.546 V (ss_cold) on the
   sg13_hv pairs, against 3.539 and 3.531 V (copies of the project). The fix
   is a second divider of 850 ohm Thevenin resistance, switched at both ends
   by en, in parallel with the standby divider, so that g2 returns within
   about 50 ns. It draws about 1 mA at en = 1 and nothing at en = 0, where the
   standby divider and the MIM still hold g2 through a supply ramp. A single
   stiff divider without the MIM left g2 0.5 V low at the end of the ramp,
   because its switch opens until en is up and its lower leg then discharges
   g2 (bias_dc bench at tt, copy of the project). The burst and the restart
   then ended -0.019 and -0.018 dB from the reference at ss_hot (startup
   bench), and the sat bench gave 18.87 dBm there. The sg13_lv pair on na
   after the stop rose from 1.385 to 1.421 V at ff_cold (stress bench),
   because g2 no longer sags before the stop (note 7.3). At the stop the
   charge comes back out of M2's gate and lifts g2 by about 0.1 V within a
   nanosecond, and na follows it. With 51 pF more on g2 and the feed-forward
   MIM scaled to keep its ratio, 175 pF in all, the lift fell to about 30 mV
   and na to 1.380 V, still over 1.32 V (stress bench at ff_cold, copy of
   the project), and that MIM was not kept. The divider was then halved in
   current, to 0.5 mA at 3.3 V with 1.7 kohm of Thevenin resistance, to hold
   the 5 mA idle budget with the driver's second replica (note 7.8). The
   sat bench at ss_hot and 2.7 V gave 18.85 dBm, and the burst and the
   restart at ss_hot ended -0.042 and -0.017 dB from the reference (startup
   bench, before the driver's change). In the CI run of commit 5e2906d the
   sat bench gave 18.83 dBm at ss_hot and 2.7 V, the burst and the restart
   ended within 0.034 dB of the reference at every corner, the idle current
   was 4.65 mA at ff_hot against the 5 mA budget, and the sg13_lv pair on na
   after the stop reached 1.418 V at ff_cold and 1.447 V at ff_hot.

7.10 Drain imbalance from the driver chain
   Five mismatch samples at tt gave -0.43 dB between the drains' fundamentals
   in sample 2 (sat bench), against 0.3 dB. In that sample the p half's g1
   led the n half's by 4.5 deg, where the nominal run gives 0.0 deg, and its
   duty was 1.1 points lower. Its drain peak was 0.28 V lower, and its pk, g3
   and t were 119, 86 and 25 mV lower. Sample 2 was then rerun with the
   mismatch of one group of devices removed, each run with ngspice on a copy
   of the signoff deck. The kit's own switch, mm_ok, skips the draw and so
   moves the draws of every later device, so these runs used a copy of the
   kit's mismatch models in which an instance parameter scales the drawn
   offsets instead. The results are in the following table.

   ====================================  =========  =============
   Mismatch removed                      Skew, deg  Imbalance, dB
   ====================================  =========  =============
   none                                  +4.49      -0.433
   both cores                            +4.39      -0.433
   both drivers                          +0.04      -0.011
   replica, its divider and termination  +4.41      -0.442
   first inverter                        +3.76      -0.376
   second stage to the last              +0.85      -0.054
   ====================================  =========  =============

   Without the drivers' mismatch, t_p and t_n agreed within 0.7 mV and pk
   within 1.3 mV, so the bias and the detectors only followed the drains. A
   deck of the two input matches and drivers with M1 as load, which draws the
   same offsets as the sat bench, gave 4.61 deg in 13 s. It gave 0.50 deg
   without the kit's length and width offsets and 4.13 deg without its
   threshold and mobility offsets. The kit draws the length offset once for
   each instance, whatever its fingers and m, and one sigma of it (2 nm)
   moves the current of a 0.13 um PMOS by 2.2% and of an NMOS by 0.3%. One
   sigma in one half's PMOS moved the skew by 0.57, 0.69, 0.82 and 0.63 deg
   for the first inverter, the second stage, the NAND and the last stage, and
   in that deck the skew had a standard deviation of 2.14 deg over seeds 1 to
   20.

   The switching PMOS are now units with their own draws: three in the first
   inverter and likewise in the replica, two in the second stage and five
   each in the NAND and the last stage. The sizes are unchanged. The gain
   rests on the units' offsets being independent, which holds for the random
   part of the gate length but not for a gradient across the driver. With the
   other offsets, these sensitivities then give 1.33 deg of standard
   deviation, and seeds 1 to 40 gave 0.99 deg. Units in every stage but the
   first gave 1.65 deg, and in every stage but the second 1.38 deg. The five
   samples of the sat bench gave -0.13 to 0.11 dB and skews of -1.36 to 0.95
   deg (commit defc618). The driver bench's five samples gave a duty of 51.4
   to 54.2%, against 52.8 to 54.3% on the cells of c4a71c2.

   The kit counts a fixed gate capacitance for each instance, about 1.2 fF
   for a 12 um PMOS at ss_hot, so the units add a few fF to the chain's
   nodes. The duty of g1 fell by 0.05 points at tt, 0.37 at ss_hot and 0.81
   at ss_cold, to 48.1%, and at the crossing ss_cold_low_bcs by 2.1 points,
   to 40.6% (driver bench). The output power at ss_hot and 2.7 V fell by 0.02
   dB to 18.72 dBm, and the input return loss rose by 0.1 dB. The stress
   bench at ff_cold and 3.3 V gave 3.540 and 1.387 V against 3.539 and 1.385
   V on the cells of c4a71c2. The 26 added instances made a 40 ns cut of the
   sat deck at tt take 70 to 74 s of CPU time against 57 to 60 s, run side by
   side.

   At the crossing, the second stage's two units cost 1.2 points of that, the
   NAND's 0.5 and the first inverter's 0.3. They were kept, because without
   the second stage's units seed 5 of the driver deck gave -2.90 deg, about
   0.3 dB by a fit of the sat samples above (0.106 dB per deg of skew and
   0.042 dB per point of duty between the halves). The startup bench and the
   other corners of the stress bench were not run again on the new cells.

   The units added 26 transistor instances to every amplifier bench. They
   are now fewer: two in the first inverter and in each copy of the replica,
   two in the second stage and three each in the NAND and the last stage,
   with every total width and length as before. The last stage's 200 um are
   13, 13 and 14 fingers of 5 um, because 200 um does not split into three
   equal units of whole fingers. Counted by callgrind over the 667 time
   points from 1 to 3 ns of the sat deck at tt (extracted core), a time
   point of the amplifier took 5.99e9 instructions, against 6.62e9 with the
   previous split and 5.23e9 with each stage's PMOS as one instance (the
   driver from before commit defc618, in the same deck). Wall-clock times of
   the same decks run side by side moved by up to 50% with the load of the
   machine, so they were not used.

   The cost is in the skew. In the deck of the two matches and drivers, the
   skew's standard deviation over seeds 1 to 40 rose from 0.99 to 1.49 deg.
   Scaling one group's offsets to zero in seeds 1 to 20 took the variance of
   2.44 square degrees down by 0.85 for the NAND, 0.76 for the first
   inverter and the replica, 0.75 for the second stage and 0.23 for the last
   stage. The five samples of the sat bench at tt gave -0.10 to 0.16 dB and
   skews of -1.71 to 0.75 deg (commit 640aa71), against the project's 0.3
   dB. With 0.106 dB per deg, a skew of 1.5 deg of standard deviation puts
   that limit about 1.9 standard deviations out, where the previous split
   had about 2.9. The NAND back at five units would take back about 0.34
   square degrees of it for two more instances a driver.

7.11 NAND output over the rail
   The largest sg13_lv pair in the drivers was 1.304 V in the stress bench
   at ff_cold and 3.3 V (cells of commit 640aa71), over the project's 1.30
   V, and 1.301 V in the steady state. It is the gate-source pair of the
   last stage's NMOS, so the NAND output (nand) and not g1 passes the rail,
   by 41 to 44 mV, while g1 reached 1.291 V. The waveforms of that run show
   nand peaking while out2 rises. The rising out2 couples into nand through
   the gate-drain capacitance of the NAND's 60 um input PMOS as that PMOS
   turns off, and the NMOS stack pulls nand down only once its bottom device
   has discharged the stack node. While out2 is low that node charges to vdd
   less a threshold (0.82 V at ff_cold), and out2's edge lifts it to 0.98 V
   through the bottom device's own gate-drain capacitance. Slow devices at
   1.26 V gave 1.314 V on nand in the driver bench (ss_cold_high_wcs), a
   crossing where the amplifier benches are not run.

   Single changes moved the peak of nand at ff_cold and the duty of g1 as in
   the following table (driver bench at rated drive plus 3 dB for the peak
   and at rated drive for the duty, copies of the deck on the cells of commit
   0dbff18). The last three rows are the attempts below.

   ========================  =======  ==========  =====  =========  ==================  ==================
   Change                    nand, V  ff_cold, %  tt, %  ss_hot, %  ss_cold_low_bcs, %  ss_hot_high_wcs, %
   ========================  =======  ==========  =====  =========  ==================  ==================
   none                      1.302    51.06       53.07  53.54      46.70               53.91
   xm2p 24 to 20 um          1.299    49.54       50.72  49.50      43.79               51.14
   xm2n 12 to 14 um          1.302    49.81       51.26  50.26      42.44               51.68
   xm3pa 60 to 48 um         1.298    53.83       56.89  59.93      52.46               58.54
   xm3nb 60 to 80 um         1.297    52.95       55.30  56.75      49.42               56.48
   xm4n 100 to 130 um        1.300    49.59       51.09  50.79      43.96               51.60
   xm4p 200 to 170 um        1.303    49.96       51.33  50.82      44.42               51.92
   100 fF from nand to gnd   1.298    51.36       53.59  54.62      46.97               54.74
   a                         1.292    51.55       53.54  54.37      46.78               54.40
   b                         1.295    50.89       52.61  52.31      46.70               53.37
   c                         1.295    51.31       53.44  53.76      47.98               54.32
   ========================  =======  ==========  =====  =========  ==================  ==================

   Every change that lowers the peak also moves the duty, and most at the
   slow corners, where the 45 to 55% limit leaves the least room. Each
   attempt therefore pairs a change that raises the duty with one that
   lowers it. The duty at ss_hot sets the output power at 2.7 V by about 0.1
   dB a point, and the duty at ff_cold moves M3's stress at the burst start.
   Each attempt was run on the stress bench at ff_cold and 3.3 V and on the
   sat bench at ss_hot and 2.7 V, in copies of the project.

   a. xm3nb at 90 um and xm4n at 150 um. The drivers' largest pair fell to
      1.294 V, but the wider first pulses of g1 raised the sg13_hv pair at
      the burst start from 3.539 to 3.551 V, where the restart of the
      startup bench at ff_cold had 12 mV left under 3.6 V in the CI run. The
      sat bench gave 18.98 dBm. Not kept.
   b. xm3pa at 48 um and xm2p at 17 um. The drivers gave 1.296 V and the
      sg13_hv pair 3.530 V, but the duty at ss_hot fell from 54.1 to 52.8%
      in the sat bench, and the output power to 18.76 dBm, under the
      project's 18.8 dBm. Not kept.
   c. xm3pa at 48 um and xm2p at 18 um. The drivers gave 1.297 V, the
      sg13_hv pair 3.539 V and the sg13_lv pairs 1.410 V, against 1.304,
      3.539 and 1.415 V, and the sat bench 18.86 dBm against 18.88 dBm.
      Kept.

   With c in the cells (commit adfbc42) the stress bench at 3.3 V gave
   1.297 V on the drivers at ff_cold and 1.290 V at ff_hot, and 3.539 V on
   the sg13_hv pairs and 1.410 V on the sg13_lv pairs at ff_cold. The driver
   bench gave 50.9 to 53.8% at the five corners, 48.0 to 54.3% at the twelve
   crossings and 52.0 to 53.9% in five mismatch samples at tt, and 1.300 V
   on the first inverter (ss_hot_high_wcs). The fall time of g1 at tt rose
   from 60.6 to 64.8 ps. The sat bench gave 18.86 dBm at ss_hot and 2.7 V,
   0.03 dB under variant e of note 5.14 alone, although the duty of g1 there
   rose from 54.1 to 54.3%. At tt it gave 21.57 dBm, 18.56 dB of gain, 22.82
   dB of input return loss and 31.6% PAE, and five mismatch samples gave
   -0.12 to 0.27 dB between the drains. The switch pair of note 5.14 adds
   two instances to each driver, and a time point of the sat deck took
   6.19e9 instructions (callgrind, as in note 7.10). With slow devices at
   1.26 V nand still reaches 1.305 V (driver bench, ss_cold_high_wcs), a
   crossing where the amplifier benches are not run. The CI run of commit
   3485129, on these cells, gave the same figures in the sat, stress and
   driver benches, and in the startup bench 3.575 V on the sg13_hv pairs at
   ff_cold and 27.3 ns of settling at ss_cold.

8. Extraction with the gate overlap
===================================

The notes below were met once the merged netlist kept the kit's gate overlap
and the detector wells' junctions. Their figures come from the merged
netlist of the extracted core unless a note names the schematic.

8.1 Gate overlap left out of the extracted core
   Magic writes pre_layout=0 on every MOS, under which the kit's cards
   shorten the gate overlap and drop the outer fringe, for an extractor that
   gives both back. The kit's Magic rules leave transistor regions out of
   the parasitics and give back about 11% of it. At M3's size an operating
   point gave 398 fF of gate-drain capacitance so written, against 713 fF
   with pre_layout=1 (runs of the review of the drawn core on the merged
   netlist of commit 53b2f0e). The merge now writes pre_layout=1 on every MOS, which
   counts Magic's 11% twice, on the safe side.

8.2 One device per finger
   The merge wrote one device per gate finger with m copies, while the
   kit's cards carry terms per finger count (ng). With pre_layout=1 the sat
   conditions at ss_hot and 2.7 V gave 16.72 dBm so written and 17.89 dBm
   with the drawn units (cells of commit 53b2f0e). The merge now writes
   each device as the PCells drew it, with the schematic's w and ng, m
   units and each unit's share of Magic's junction areas and perimeters,
   and fails where the drawn fingers are no whole number of units.

8.3 Well junction refused as a diode
   Each detector well's junction to the substrate was first written as the
   kit's ddnwpsub, the nearest junction model that the kit has, sized from
   the drawn area and perimeter of the well. signoff's pex check refused it
   ("ddnwpsub is not defined"), and refused a kit diode or a diode of the
   project's own because the schematic holds no such device. The junction
   is therefore written as its capacitance to the substrate, from ddnwpsub
   at 2.7 V of reverse bias and 27 C: 0.0299 fF/um2, 0.294 fF/um of edge
   and 3.22 fF a well, about 127 fF for a detector row's well and 1.12 pF
   for the twelve wells of a half. A unit test holds the coefficients within
   1% of the kit's model. The wells sit above vbat under drive, so the
   capacitance is all that the junction adds.

8.4 Power and stress on the honest netlist
   With the drawn units, pre_layout=1 and the well junctions (commit
   e12cd87, layout of commit 53b2f0e), the sat bench at ss_hot and 2.7 V
   gave 17.73 dBm and 22.1% drain efficiency, against 18.83 dBm and 30.1%
   before, with 268 mW from the battery and a drain peak of 4.75 V. The
   stress bench at ff_cold and 3.3 V gave 3.800 V on M2 after the stop
   (3.667 V in the steady state), where M3 had been the worst device at
   3.54 V, and 0.623 V of junction forward bias, against 0.28 V. The
   larger gate-drain overlap of M3 ties g3 harder to the drain, so nb rises
   further in the off phase and M2 takes more of the swing. The core bench
   gave 18.51 dBm at ss_hot, against 19.57 dBm before. The stab bench gave
   a least real part at g3 in the active state of 0.083 ohm (ss_hot) to
   0.171 ohm (ff_cold), against -0.134 to -0.027 ohm with pre_layout=0
   (failure note 5.13).

8.5 Drain network detuned by the overlap
   With the gate overlap and the well junctions, a small-signal check at
   ss_hot in the off state gave 2.05 pF at each drain, against 1.17 pF for
   the schematic core, and about 0.5 to 0.65 pF more at nb. The balun,
   tuned for 0.9 pF, put 37.7 - j29 ohm at each drain at f0 and 4.5 - j23
   ohm at 3f0. The balun was retuned for a stated drain capacitance, which
   was swept in copies of the project on the merged netlist of commit
   e12cd87 (sat bench at ss_hot and 2.7 V), as in the following table.

   ========================  =========  =============  ===========
   Balun tuned for           Pout, dBm  Drain eff., %  Battery, mW
   ========================  =========  =============  ===========
   0.9 pF, 60 ohm (before)   17.735     22.1           268.2
   1.55 pF, 60 ohm           18.948     30.3           259.4
   1.77 pF, 60 ohm           19.155     32.5           253.0
   2.0 pF, 60 ohm            19.232     34.2           244.9
   2.25 pF, 60 ohm           19.181     34.9           237.4
   2.5 pF, 60 ohm            19.011     34.1           233.2
   2.0 pF, 68 ohm            18.985     32.6           242.8
   2.0 pF, 45 ohm            19.203     33.0           251.9
   2.0 pF, 52 ohm (kept)     19.351     34.6           249.0
   ========================  =========  =============  ===========

   The kept tuning changes three coils: the drain coil from 0.552 to 0.167
   nH, each primary half from 0.936 to 0.598 nH, whose magnetizing current
   cancels the larger drain capacitance, and the secondary from 2.033 to
   1.298 nH. The traps, couplings and capacitors are unchanged. The drain
   sees 52 + j2 ohm at f0 and 25 - j11 ohm at 3f0, and the balun loss is
   0.91 dB at tt and 0.95 dB at the slow corners (outnet bench). Restoring
   the full 3f0 resonance cost more loss at f0. A smaller tank (9.0 and 7.5
   nH) gave 0.05 and 0.10 dB more and was not kept, because the tank's
   current at the burst stop lifts M2 (note 2.7) and the stress bench was not
   run on it.

8.6 M2's stress and the well switches with the overlap kept
   At every drain peak the detector lifts pk, and g3 with it through C1, to
   about two diode drops below d, so g3's peak, and nb's with it, follows
   R1's drop and hardly moves with Cg. M3's larger overlap pulls g3 further
   down at the drain trough, and Cg sets that fall. Each well switch that
   followed the rising node was gated from the node that it switched to, so
   it conducted only when the diode did, and the well's 0.6 pF to the
   substrate held the well back by up to the diode's drop. The attempts
   below were built, extracted and merged in copies of the project on the
   layout of commit 53b2f0e and the balun before note 8.5 (stress bench at
   ff_cold and 3.3 V, sat bench at ss_hot and 2.7 V).

   ==============================================  =====  ======  ========  =====  =========
   Variant                                         hv, V  steady  junction  lv, V  sat, dBm
   ==============================================  =====  ======  ========  =====  =========
   none (commit ccbc84f)                           3.800  3.667   0.623     1.421  17.735
   Cg 1.35 pF                                      3.819  3.662   0.624     1.425
   B: switches gated one node lower                3.777  3.657   0.527     1.419
   B with both switches of 32 units                3.831  3.734   0.443     1.422
   D: B, Cg 2.0 pF, R1 4.5 k                       3.631  3.463   0.551     1.415  17.724
   D, both wells between d and pk                  3.658  3.495   1.056     1.419
   H: D, w1 between d and pk, xw2a of 16 units     3.540  3.490   0.555     1.400  17.633
   D with Rd at 8 k                                3.608  3.477   0.686     1.400
   J: H, R1 3.8 k, switches of 24 units            3.605  3.448   0.488     1.413
   J with Cg 1.6 pF                                3.619  3.487   0.479     1.411
   L: H, xw1a of 32 and xw2a of 24 units           3.628  3.415   0.466     1.406  17.347
   L with Cg 1.6 pF                                3.586  3.421   0.457     1.404  17.349
   Q: H with xw2a of 24 units (kept)               3.542  3.478   0.555     1.400  17.610
   Q with xw1a of 16 units                         3.581  3.457   0.516     1.402
   ==============================================  =====  ======  ========  =====  =========

   The well switches of Q are kept: D1's well switched between d and pk,
   between which mid always lies, and the switch of D2's well to mid gated
   from g3 with 24 units. Its Cg of 2.0 pF and R1 of 4.5 kohm were replaced
   later (note 8.10). A wider switch from d to w1 fixes the first cycles'
   junction but charges that well from the drain every cycle and costs about
   0.27 dB at ss_hot.

8.7 Series resistance of the drawn current path
   The straps of the main nets were sized for 95 mA a net against the DC
   rule of the kit's technology LEF with 20% to spare, and each net's series
   resistance was computed from the drawn geometry with the LEF's sheet and
   via resistances (20 ohm a cut for Via1 to Via4, the high-end value of the
   kit's Magic extraction rules). make resistance runs the sat bench at
   ss_hot and 2.7 V on the schematic core with and without those
   resistances in series. Three drawings were run, as in the following table.

   ============================================  ===========  ========
   Drawing                                       Series, ohm  Loss, dB
   ============================================  ===========  ========
   straps fed at their crossings (8a3d89a)       1.002        0.93
   Metal4 added to the row lines                 0.685        0.60
   nb joined locally, lines to Metal5 (a873c49)  0.393        0.378
   ============================================  ===========  ========

   In the first drawing Via3 and Via4 sat only where a strap crossed a row
   line of its net (420 to 960 cuts a level, about 0.53 ohm) and Via1 only
   in each strip's own band (about 0.21 ohm). The third drawing joins M2's
   drains to M3's sources through a Metal3 sheet between facing rows, so nb
   no longer climbs to the straps, and builds the row lines of d, na and gnd
   up to Metal5 with cuts along their whole length. Its 0.393 ohm is 0.241
   ohm at the kit's nominal values (9 ohm a cut). Via1 alone is 157 mohm of
   it (3 to 5 cuts a strip in its own band, at 20 ohm a cut), over the
   budget of about 0.11 ohm for 0.1 dB. Via1 over the whole strip would need
   interleaved Metal2 fingers of na and nb in M2's rows, which couple the two
   nodes more (note 6.9). The budget is missed, and the extracted netlist,
   which carries capacitance only, does not see the loss, so the loss budget
   at ss_hot in the README counts it.

8.8 Junction of D1 at a burst start
   With the well switches of note 8.6 and the balun of note 8.5, the stress
   bench at 3.3 V gave 0.540 V of junction forward bias at ff_cold and 0.515
   V at ff_hot (commit 93152aa), against the project's 0.5 V. D1's source
   junction against w1 forward-biased in the first cycles of a burst,
   because the 1.17 pF of the fourteen row wells to the substrate, most of
   it their edges, held w1 back while d rose. The detector is now drawn as
   one n-well per net, with the well switches inside the well of their own
   net and p+ ties between the two wells and beside the switch rows, every
   detector p+ region within 16.6 um of a tie. The wells' junctions fell to
   268 fF (w1) and 288 fF (w2), and the stress bench gave 0.387 V at ff_cold
   and 0.389 V at ff_hot (commit f39db3a). The ABBA interleave of D1 and D2
   was given up, because their match sets nothing that the rows judge. The
   sat bench at ss_hot and 2.7 V fell from 19.24 to 19.05 dBm. The same
   layout with the old well capacitances gave 19.23 dBm, so the loss comes
   from the capacitance itself: each cycle the switches charged the wells
   from the drain and emptied them into pk, which lifted g3.

8.9 Restart after a pause with the larger Cg
   With Cg at 2.0 pF and R1 at 4.5 kohm (note 8.6), the startup bench at
   ff_cold gave 3.772 V on M3 in the first cycles of the burst restarted
   after the 50 ns pause, against 3.53 V in the first burst after the supply
   ramp (commit 93152aa). R2 and the drain resistor discharge pk and g3,
   which C1 ties together, with a time constant of about 50 ns, so g3 was
   still 2.99 V at the restart against 2.29 V at idle. The variants below
   were screened on a shortened copy of the startup bench at ff_cold, each
   drawn, extracted and merged on the layout of commit 93152aa.

   =============================================  ==========  =======  =========
   Variant                                        Restart, V  g3, V    sat, dBm
   =============================================  ==========  =======  =========
   none                                           3.763       2.99     19.237
   divider halved, shares kept                    3.636       2.50     19.168
   divider at 0.65 of its resistance              3.698
   halved, 10 kohm from pk to gnd                 3.523       2.12     19.006
   halved, 20 kohm from pk to gnd                 3.549       2.15     19.089
   5 kohm from pk to gnd                          3.523       2.05     18.916
   7.5 kohm from pk to gnd                        3.535       2.06     19.029
   =============================================  ==========  =======  =========

   The 7.5 kohm bleed on pk gave 3.541 V on the real bench at ff_cold
   (commit 2b4bafc), but on the drawn core of note 8.8 the sat bench at
   ss_hot and 2.7 V fell to 18.68 dBm and the restart still reached 3.599
   V. It was not kept (note 8.10).

8.10 Cg and R1 on the drawn core with one well per net
   On the layout of note 8.8 with the balun of note 8.5, Cg and R1 were
   swept against the power at ss_hot and 2.7 V and the stress at ff_cold and
   3.3 V, as in the following table (sat, stress and startup benches,
   copies of commit 612ca12).

   =============================  ========  ============  ============  =============
   Cg, R1, tank                   sat, dBm  stress hv, V  stress lv, V  restart hv, V
   =============================  ========  ============  ============  =============
   2.0 pF, 4.5 k, 12 nH           19.046    3.547         1.323
   2.0 pF, 4.5 k, 7.5 k pk bleed  18.680                                3.599
   1.5 pF, 3.8 k                  18.915    3.460         1.326         3.628
   1.0 pF, 3.1 k                  18.716    3.363         1.328         3.475
   1.0 pF, 3.1 k, 9.0 nH tank     18.767    3.362         1.331
   1.0 pF, 3.1 k, 7.5 nH tank     18.816    3.363         1.335
   1.0 pF, 2.5 k                  18.823    3.361         1.334
   1.0 pF, 2.0 k (kept)           18.912    3.359         1.340         3.428
   1.0 pF, 2.0 k, 7.5 nH tank     19.011    3.546         1.345
   1.0 pF, 1.0 k                  19.080    3.509         1.354
   =============================  ========  ============  ============  =============

   A larger Cg lowers g3's fall toward the drain trough and wins power at
   ss_hot, but holds g3 high through a pause, so the restart overstresses
   M3. A lower R1 holds g3 nearer pk and wins power at little cost in
   stress, down to about 2 kohm. The kept design has Cg at 1.0 pF and R1 at
   2.0 kohm, with no bleed on pk. At DC g3 then takes 0.74 of pk, 0.20 of t
   and 0.06 of the drain's mean, so the trim moves g3 less (pending list).
