..
   ---------------------------------------------------------------------------
   ratings.rst  sg13_hv device ratings stated by the kit
   ---------------------------------------------------------------------------

==============
Device ratings
==============

1. Stated ratings
=================

M2, M3, the detector devices and the bias cascodes are thick-oxide sg13_hv
devices, and every bulk of an NMOS is the substrate (gnd). The ratings of
these devices that the kit's documents state are listed in the following
table. The process specification gives them as process-control parameters
at 27 C. The model cards carry a second set of limits for the simulator's
safe-operating-area check, which is switched off by default (SWSOA = 0) and
is not run by any bench here.

.. list-table::
   :header-rows: 1
   :widths: 30 34 36

   * - Rating
     - Value
     - Source
   * - Gate to source, sg13_hv_nmos
     - 3.3 V maximum at 27 C, for a gate length of 0.6 um or more
     - SG13G2 Process Specification, Rev. 1.2, section 2.4 (HV-NMOS)
   * - Gate to source, sg13_hv_pmos
     - 3.3 V maximum at 27 C, for a gate length of 0.5 um or more
     - SG13G2 Process Specification, Rev. 1.2, section 2.5 (HV-PMOS)
   * - Drain to source breakdown, sg13_hv_nmos (BVDSSNHV045)
     - 5.3 V minimum, 6.1 V target, at 10 um by 0.45 um, gate and bulk
       at the source, 100 pA/um
     - Same, section 2.4 and measurement condition A.f2 of section 4
   * - Drain to source breakdown, sg13_hv_pmos (BVDSSPHV04)
     - -5.3 V maximum, -6.3 V target, at 10 um by 0.4 um
     - Same, section 2.5 and condition A.f2
   * - Source or drain to bulk junction breakdown, sg13_hv_nmos (BVNPWhv)
     - 12 V target, no limit given, at 1 mA/cm2
     - Same, section 2.4 and condition A.f3
   * - Source or drain to well junction breakdown, sg13_hv_pmos (BVPNWhv)
     - -12 V target, no limit given, at 1 mA/cm2
     - Same, section 2.5 and condition A.f3
   * - Thick gate oxide thickness
     - 7.0 to 8.0 nm (TGOX1PW), 6.8 to 7.8 nm (TGOX1NW)
     - Same, section 2.16 (Layer Thickness Values)
   * - Drain to source, model range
     - 3.3 V
     - SG13G2_dev model parameters, PSP 103.6 revision 210511, header of
       the High Voltage (hv) MOS Transistors
   * - Check limits of the hv model cards, both polarities
     - VGS, VGD, VGB and VDS 3.0 V, VDB and VSB 1.6 V
     - Same, the sg13g2_hv_nmos_psp and sg13g2_hv_pmos_psp model cards

The SG13G2 Layout Rules, Rev. 0.4, state no voltage rating. Their latch-up
guidelines (section 7.2.2) ask for an n-well tie within 20 um of any p+
region in an n-well (rule LU.a), which bounds the well resistance under the
detector devices.

2. Ratings not stated
=====================

The following ratings are stated by none of the documents above, so no
figure of the stress bench can be judged against them:

- the breakdown of an n-well to the substrate,
- a gate oxide rating against the bulk or the substrate, other than the
  3.0 V check limit of the model cards,
- a gate to source rating for the 0.45 um gate length of M2, M3 and the
  detector devices, because the stated 3.3 V holds from 0.6 um (NMOS) and
  0.5 um (PMOS),
- any rating away from 27 C, or for pulses at 2.45 GHz,
- a limit on the forward voltage of a junction or on the current that a
  forward junction injects into the substrate.

The drain to bulk and source to bulk check limits of the hv model cards
(1.6 V) equal those of the thin-oxide cards and lie below the 3.3 V that the
hv devices are specified for, so they are not taken as ratings here.

3. Stress figures against the ratings
=====================================

The stress bench prints the largest voltage of each sg13_hv terminal against
the substrate and of each gate against its own bulk, over the drive, the
stop and the two undriven operating points at 3.3 V. Their range over the
five corners is compared with the ratings in the following table. The
figures come from the schematic, printed by `signoff sim signoff/pa.toml
stress` at each corner on commit 1dd9828.

.. list-table::
   :header-rows: 1
   :widths: 30 16 20 34

   * - Figure
     - Range, V
     - Device
     - Rating
   * - Drain to substrate (hv_drain_sub_max_v)
     - 6.72 to 7.54
     - M3, drain d
     - Under the 12 V junction target, which has no stated limit
   * - Source to substrate (hv_source_sub_max_v)
     - 6.72 to 7.54
     - xd1, source on d
     - The source sits in its own well, so no junction to the substrate
   * - Well to substrate (hv_well_sub_max_v)
     - 6.25 to 6.99
     - xd1, well on mid
     - Not stated
   * - Gate to substrate (hv_gate_sub_max_v)
     - 6.25 to 6.99
     - xd1, gate on mid
     - The gate oxide lies over the well, so see gate to bulk
   * - Gate to bulk (hv_gate_bulk_max_v)
     - 5.05 to 5.69
     - M3, gate g3 over the substrate
     - Not stated, above the 3.0 V check limit of the model cards
   * - Largest pair (hv_max_v, stress_hv row)
     - 3.25 to 3.72
     - M2 and M3
     - 3.6 V limit of the specification, above the stated 3.3 V, which
       holds from a gate length of 0.6 um

The drain of M3 stays under the stated junction target with 4.5 V to spare
at ff_cold. The well of each detector device rises to 7.0 V above the
substrate and M3's gate to 5.7 V above it, and the kit states no rating for
either.
