..
   ---------------------------------------------------------------------------
   design_review.rst  findings against the plan and their cover
   ---------------------------------------------------------------------------

=============
Design review
=============

1. Scope
========

The plan of algstack was reviewed before design work by reviewers with no part
in it, who had only the requirements and the plan. A second review of the
plan and the specification followed. Each finding below is a failing case
worked through the plan. Severity S1 blocks a row of the specification, S2
costs margin and S3 is minor. The last column names the bench or test that
covers the finding in this project, or says that nothing covers it yet.

2. First review
===============

The findings of the first review, with their fixes, are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 5 30 25

   * - ID
     - Failing case
     - Sev.
     - Fix
     - Cover
   * - DR1
     - A drain network with 8 to 26 ohm at 3f0 rings the switched drain like
       class E, to 8 to 10 V at ff_hot and 3.3 V, and a plain lattice balun
       leaves the two drain peaks about 1.4 V apart.
     - S1
     - Class-F terminations (high at 3f0 differential, low at 2f0 common mode),
       150 ohm differential at f0, a balun that loads both drains alike, and a
       drain peak budget of 2.3 times vbat.
     - outnet bench (impedances at f0, 2f0, 3f0 at each drain); drain peak of
       each half in sat and stress at every corner.
   * - DR2
     - The inductor of a lattice balun returns vbat to ground through the
       centre tap, about 0.5 A at 3.0 V.
     - S1
     - A DC block in series with every balun inductor that returns to ground.
     - quiet bench (idle current); sat bench (mean of each drain).
   * - DR3
     - A match to 200 ohm puts 0.85 V on the first gate at rated drive plus
       3 dB, and the first inverter sees 1.61 V.
     - S1
     - A match to about 90 ohm for 0.40 to 0.45 V at the first gate, and a
       bias from a replica inverter 30 to 50 mV under its threshold.
     - driver bench (gate amplitude, first inverter pairs at plus 3 dB,
       duty at every corner); stress bench (first inverter of each half).
   * - DR4
     - The undriven stack has 250 times less transconductance than when it
       conducts, and identical noiseless halves never start a differential
       oscillation, so a quiet-only stability check cannot fail.
     - S1
     - Differential and common-mode kicks through the sources in quiet, the
       spur level in sat, and an .ac run of one half in its on state and in
       its active state.
     - quiet bench (kicks, pout_nw); sat bench (spur_dbc); stab bench (least
       real part at g3 and nb in both states). 1 nH in series with Cg takes
       the active-state figure at nb to -12.8 ohm at tt on the schematic
       (tests/test_ground_inductance.py, failure note 5.13).
   * - DR5
     - Extraction that gives each gate finger its own device makes one half
       hundreds of PSP instances, and startup would pass its time limit.
     - S1
     - Count the extracted devices and time sat at ss_hot once the core is
       drawn, and merge identical fingers with m if needed.
     - Not covered yet: the core is not drawn.
   * - DR6
     - The run time left out the faults and the length of the staircases of
       the model bench.
     - S1
     - Four or five drive levels a staircase, the trim slip caught by a DC
       test of pa_bias, the model bench's minutes set.
     - bias_dc bench (trim linearity row at tt); run times in the README.
       The model bench is not built yet.
   * - DR7
     - The detector loop is positive, so a 20 ns time constant with a loop
       gain of 0.8 settles like 90 ns, and a reference taken from a drifting
       window reports too short a settling time.
     - S1
     - Effective time constant of 20 ns or less, and the whole burst reported
       when the envelope drifts by more than 2%.
     - startup bench (settle_ns, drift_pct) at every corner; tests of the
       settling measurement.
   * - DR8
     - NMOS detector diodes on the substrate leave pk 2.6 to 2.9 V under the
       drain peak, short of what g3 needs at 2.7 V, and an rppd reference
       into an sg13_hv diode spreads Id by 2.3 to 1.
     - S1
     - sg13_hv_pmos detector diodes in their own wells, an sg13_lv reference
       diode, and a 1.5 to 1 spread budget.
     - bias_dc bench (bias_current row at every corner); sat bench (pk, g3 at
       ss_cold and ss_hot).
   * - DR9
     - Code 8 exercises only the fixed branch and bit 3, so a slip in bits 0
       to 2 passes every row.
     - S1
     - Fit the model at codes 0 and 15, and a DC test at codes 0, 1, 2, 4, 8
       and 15.
     - bias_dc bench (trim_linearity row). The planted slip and the model
       are not built yet.
   * - DR10
     - The coil resistance carries the DC and na is hard-switched every
       cycle, which together take about 0.7 dB from the power budget.
     - S2
     - Both losses counted in the output-power budget.
     - sat bench (battery current, output power at ss_hot).
   * - DR11
     - Gates driven from the rail see 1.26 V at ff_hot, above a 1.20 V
       budget, and detuning can pull na below ground.
     - S2
     - 1.20 V applies to na, rail-driven pairs are budgeted at the rail.
     - stress bench (lv pairs of each group, junction forward voltage).
   * - DR12
     - The replica-biased input inverters and the bias draw more than a
       100 uA idle budget.
     - S3
     - Idle budget of 5 mA with en = 1 and 10 uA with en = 0.
     - quiet bench (idle current); driver and bias_dc benches (off current).
   * - DR13
     - One wide sg13_hv instance carries 35 ohm of gate resistance, so g2
       stops being an AC ground and na reaches 2 V.
     - S1
     - Every wide sg13_hv device is m copies of a small unit.
     - Written so in pa_core; gate_z bench (gate_impedance row on M2's real
       part).
   * - DR14
     - g3 lies between t and pk, and a mirror on vbat cannot hold t high
       enough, so with NMOS detector diodes the trim has no range.
     - S1
     - PMOS detector diodes, most of g3 from the detector, comparable R1 and
       R2.
     - sat bench (g3, pk, t); stress bench at every corner.
   * - DR15
     - An odd number of inversions from the first gate to g1 turns the stack
       on at idle, about 0.22 A.
     - S1
     - An even number of inversions, the enable gate counted.
     - driver bench (g1 at idle and with en = 0); quiet bench (g1 at idle).
   * - DR16
     - Fast and cold stresses M2 most, and no corner covered it.
     - S1
     - A fifth corner, ff at -40 C, and stress at 3.3 V at every corner.
     - stress bench at all five corners.

3. Second review
================

The second review worked four cases through the plan and the
specification. Its findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 5 30 25

   * - ID
     - Failing case
     - Sev.
     - Fix
     - Cover
   * - SR1
     - A detector PMOS whose well is tied to its source on the drain side
       has its p+ drain, at the pk side, about 5.7 V above its well when the
       drain falls to 0.3 V, so the junction conducts every cycle and pk
       cannot hold.
     - S1
     - Each detector PMOS has its well on its own gate and drain, the pk
       side, so the junction blocks in reverse.
     - stress bench (junction forward voltage over every device).
   * - SR2
     - With M1 off and no drive, M2's leakage charges na far past the 1.20 V
       that it reaches under drive, towards 1.4 V at 3.3 V.
     - S1
     - A bleed on na, and the undriven operating points at 3.3 V with en at
       0 and 1 counted in lv_max_v.
     - stress bench (idle operating points in lv_max_v, na_idle at every
       corner).
   * - SR3
     - A settling tail of 200 ns drifts by only 1.7% between the last two
       windows, and a reference taken from the burst itself passes it at
       91 ns although it reaches 10% of final only after 250 ns.
     - S1
     - The final amplitude comes from a reference run at the same corner
       whose bias nodes start where the burst left them.
     - startup bench (reference run); test of the settling measurement with
       that tail.
   * - SR4
     - A Rapp curve falls by at most 1 dB per dB, so it cannot describe an
       amplifier whose first gate has a threshold, and a check on saturated
       power alone does not see that.
     - S2
     - A conduction-angle curve with the input threshold as a parameter, two
       staircase levels near the threshold, and one unfitted low-drive check.
     - Not covered yet: the model is not built.

4. Review of the first landing
==============================

The first whole circuit was reviewed as at a design review, with its benches,
waveforms and notes. The findings and their present cover are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 5 30 25

   * - ID
     - Failing case
     - Sev.
     - Fix
     - Cover
   * - FR1
     - The burst after the supply ramp ended 0.5 dB under the sat bench at
       ss_hot, g3 took about 0.82 of pk and the trim moved g3 by about 3 mV
       a step.
     - S1
     - g3 takes 0.65 of pk, 0.27 of t and 0.08 of the drain's mean, with a
       0.5 mA trimmed current into a 3.2 kohm leg, so about 0.5 V of g3
       comes from the mirror. The divider is low enough in resistance that
       g3 returns toward its idle level within a 50 ns pause (failure note
       7.1). The bias block starts within 50 ns of the supply ramp, and the
       g2 divider's feed-forward MIM is sized for the load that the ramp
       sees, so the ramp leaves g2 at its DC share (failure note 7.6). The
       trim's share of g3 was given up for M3's stress (failure note 7.7).
     - states bench run by make states outside CI (bias_states row, one
       crossing of the broken loop at every corner); trim bench (trim_down
       and trim_up rows at tt); startup bench (burst_agreement and restart_agreement rows); bias_dc
       bench (bias_start row).
   * - FR2
     - Each detector PMOS forward-biased its source-to-well junction by 0.69
       to 0.81 V while pk recharged, the emitter of a vertical PNP into the
       substrate.
     - S1
     - Each detector well is switched to the higher of its device's two ends
       by two small PMOS.
     - stress bench (junction_forward row at every corner, detector well
       currents printed).
   * - FR3
     - Drain-to-substrate and gate-to-substrate voltages were computed and
       not judged.
     - S2
     - The stress bench prints them for every sg13_hv device, against the
       ratings that the kit's documents state.
     - stress bench figures; doc/ratings.rst. No row, because the kit states
       no rating for them at this gate length.
   * - FR4
     - A fixed series resistor gave the coils Q of 30 at 2f0 and 45 at 3f0,
       and the transformer had no winding capacitance.
     - S2
     - pa_coil_loss holds Q near 15 from f0 to 3f0, 60 fF of estimated
       winding capacitance, a balun_loss row of 1.1 dB.
     - outnet bench (coil Q and balun loss at every corner).
   * - FR5
     - The settling reference started from the burst's own end state, so a
       burst that ended low read as settled.
     - S1
     - The reference run starts from the idle point with the supplies up.
     - test of the settling measurement with a burst that ends at 0.85 of
       the reference; burst_agreement row.
   * - FR6
     - The burst stop at rated drive plus 3 dB was not simulated.
     - S2
     - The stress bench stops its drive a quarter period after a zero
       crossing and counts the stop.
     - stress bench (stress_hv row, stop maximum printed).
   * - FR7
     - The startup, core and stab benches converged only through the
       transient fallback.
     - S2
     - The core bench starts from its own idle point without a preset, the
       startup reference has no preset, and the stab bench holds pk at its
       driven level from the sat bench. The stab bench's operating point at
       ss_cold converges directly with a 1 Tohm shunt on every node (failure
       note 7.4).
     - signoff notes of a whole run.
   * - FR8
     - 0.14 dB of output power at ss_hot and 0.07 V of sg13_hv stress at
       ff_cold left nothing for layout.
     - S2
     - A 60 ohm drain load, project rows at 18.8 dBm, 3.45 V, 1.30 V and
       60 ns, and a loss budget at ss_hot in the README.
     - psat_margin, stress_hv_margin, stress_lv_margin and settling_margin
       rows.

5. Review of the drawn core
===========================

The drawn core was reviewed with its cells, layout script, GDS, Magic's and
the merged netlists, the kit's model cards and the waveforms of a whole CI
run. The findings and their present cover are listed in the following
table. The cases of the drive stopping at any phase, of pauses, of the enable
edge and of the off current (FR9, FR10, FR14, FR15 and FR17) have no bench
yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 5 30 25

   * - ID
     - Failing case
     - Sev.
     - Fix
     - Cover
   * - FR9
     - na passes 1.32 V after every burst stop at the fast corners (1.444 V
       at ff_hot), mostly through the 211 fF from nb, whose ring M3 passes
       while M2 is off.
     - S1
     - Cut the na-nb coupling, hold g2 against the charge that M2 returns,
       lower na's idle level, each judged with the overlap kept.
     - Not covered yet. stress_lv and startup_lv stand in signoff/pending.
   * - FR10
     - en falling at the end of a burst opens the g2 divider's bottom switch
       at once and its top switch after about 1.3 us, so g2 rises toward
       vbat (2.41 V within 60 ns at ff_hot).
     - S1
     - The divider's switches change in an order that never leaves g2
       pulled toward vbat.
     - Not covered yet. No bench moves en during a burst.
   * - FR11
     - The merged netlist kept pre_layout=0, which leaves out most of the
       gate overlap (315 fF of M3's gate-drain), and was written one device
       per finger. With the drawn units and the overlap, the output power at
       ss_hot and 2.7 V fell from 18.87 to 17.89 dBm.
     - S1
     - The merge writes the drawn units (w, ng and m of the schematic) with
       pre_layout=1, and every row is rerun on that netlist.
     - tests/test_merge.py (units, junction areas, pre_layout); every row
       of pa.toml and pa_core.toml on the merged netlist.
   * - FR12
     - The d and gnd spines carry about 90 mA in 4 um of Metal3 (17 to 28
       mA/um against the kit's 2 mA/um), and no simulation sees their
       resistance.
     - S1
     - d, na and gnd strapped on TopMetal1 and TopMetal2, nb joined
       between facing rows, each sized by the layout script from the worst
       corner's current against the kit's DC rule, with each net's series
       resistance printed and simulated once.
     - tests/test_layout.py (straps and via arrays against their current);
       make resistance, 0.35 dB at ss_hot against the 0.1 dB budget, listed
       in signoff/pending with three attempts.
   * - FR13
     - No guard rings, and the 12 detector wells (10,129 um2) swing at f0
       with no junction to the substrate in any netlist.
     - S2
     - p+ rings to gnd around the stack and the detector, one n-well per
       detector net with p+ ties between and beside them, each well's
       junction in the merged netlist from its drawn area and perimeter.
     - tests/test_merge.py (well junctions against the kit's model); the
       rows rerun on the merged netlist.
   * - FR14
     - A restart after 10 or 25 ns of pause finds g3 still high (3.55 and
       3.00 V against 2.05 V idle), and no bench restarts that early.
     - S2
     - Pauses of 10, 25 and 50 ns.
     - Not covered yet. The startup bench restarts after 50 ns.
   * - FR15
     - With en at 0 the amplifier draws about 0.9 mA at ff_hot, against the
       plan's 10 uA, and no row reads the standby or idle current.
     - S2
     - en at 0 opens every DC path from vbat, and rows on both currents.
     - Not covered yet.
   * - FR16
     - `make sat` stopped on a fresh clone, because only `make test` drew,
       extracted and merged the core.
     - S2
     - The bench targets depend on the merged netlist.
     - `make sat` on a fresh clone (README, section on use).
   * - FR17
     - The drive stopped at a zero crossing at ff_cold and 3.3 V rings the
       drain to 9.7 to 10.0 V, over the 8.52 V that the three ratings hold,
       because the two halves of the driver end unequally.
     - S1
     - A drive chain that ends on a whole pulse, or a drain network or
       clamp that bounds the ring after the stop.
     - Condition of use (README, section 2): the drive falls over 1 ns or
       longer, which holds every sg13_hv pair. A cut within a cycle, or en
       changing during a burst, still fails.

6. Cases noted without a worked example
=======================================

The first review also raised three cases without working them through. The
kick at the drains when the drive stops did occur in the startup bench: M2
carried 3.99 V at ff_cold with a 6.5 nH tank, and the 12 nH tank brought it
to 3.52 V (failure note 4.3). The reverse split between the two detector
devices and the vbat ripple that reaches g2 through the divider's MIM have no
bench yet.
