* ----------------------------------------------------------------------------
* pa_balun.spice  drain network and lumped balun to 50 ohm
* ----------------------------------------------------------------------------

* Each coil is written with its inductance before the internal inductance of
* pa_coil_loss, and each capacitor carries its Q = 40 series resistor. Values
* assume 2.0 pF of stack and detector capacitance at each drain: the
* extracted core with the kit's gate overlap and the detector wells' junction
* shows 2.05 pF at d in the off state, against 1.17 pF for the schematic
* core. With that capacitance the drains see 52 ohm at f0, where the output
* power at ss_hot 2.7 V peaked (sat bench, extracted core).

.subckt pa_balun d_p d_n rfout vbat gnd

.param drain_coil   = 0.167n    ; with the 2f0 trap, brings the drain's 3f0 impedance up to about 25 ohm
.param trap2_coil   = 3.350n
.param trap3_coil   = 2.272n
.param primary_half = 0.598n    ; its magnetizing current tunes out the drain capacitance at f0
.param secondary    = 1.298n    ; 52 ohm at each drain at f0

* ============================================================================
* Series drain coils
* ============================================================================

* With the 2f0 trap and half of the 3f0 trap, each drain coil sits in
* parallel with the drain capacitance at 3f0. Full resonance there would
* need a smaller primary and more loss at f0, so the drain sees about
* 25 - j11 ohm at 3f0 (outnet bench).
lsp   d_p   lsp1  {drain_coil}
xlsp  lsp1  x_p   pa_coil_loss  l={drain_coil}
lsn   d_n   lsn1  {drain_coil}
xlsn  lsn1  x_n   pa_coil_loss  l={drain_coil}

* ============================================================================
* Harmonic traps
* ============================================================================

* second harmonic, common mode, one series trap at each drain
lt2p  d_p   t2p1  {trap2_coil}
xlt2p t2p1  t2p2  pa_coil_loss  l={trap2_coil}
rc2p  t2p2  t2p3  5.521
xc2p  t2p3  gnd   cap_cmim  w=13.95u  l=13.95u    ; 0.294 pF
lt2n  d_n   t2n1  {trap2_coil}
xlt2n t2n1  t2n2  pa_coil_loss  l={trap2_coil}
rc2n  t2n2  t2n3  5.521
xc2n  t2n3  gnd   cap_cmim  w=13.95u  l=13.95u

* third harmonic, differential, across the coil ends
lt3   x_p   t31   {trap3_coil}
xlt3  t31   t32   pa_coil_loss  l={trap3_coil}
rc3   t32   t33   7.122
xc3   t33   x_n   cap_cmim  w=12.28u  l=12.28u    ; 0.228 pF

* ============================================================================
* Transformer
* ============================================================================

* Centre-tapped primary of two halves, each coupled to the secondary. The
* coupling factors are those of the ideal inductors. With the internal
* inductance of the loss networks they act at f0 as 0.6 between the halves,
* 0.716 from each half to the secondary and 0.8 in the differential mode. The
* secondary has no DC path to vbat, so its cold end is grounded.
lpa   x_p   lpa1  {primary_half}
xlpa  lpa1  vbat  pa_coil_loss  l={primary_half}
lpb   vbat  lpb1  {primary_half}
xlpb  lpb1  x_n   pa_coil_loss  l={primary_half}
lsec  sec   lsec1 {secondary}
xlsec lsec1 gnd   pa_coil_loss  l={secondary}
kpp   lpa   lpb   0.662
kpa   lpa   lsec  0.790
kpb   lpb   lsec  0.790

* The windings are interleaved in TopMetal2, 3.0 um thick at its 2.0 um least
* spacing in oxide of permittivity 4.1 (the kit's interconnect stack). That
* is about 0.1 fF per um of side-by-side run with fringing, and about 0.6 mm
* of run gives 60 fF, lumped half at each pair of like ends.
xcwa  x_p   sec   cparasitic  c=30f
xcwb  x_n   gnd   cparasitic  c=30f

* ============================================================================
* Secondary tuning, output block and centre-tap decoupling
* ============================================================================

rc2   sec   c21   1.811
xc2   c21   gnd   cap_cmim  w=25.17u  l=25.17u    ; 0.95 pF
rbo   sec   bo1   0.054
xbo   bo1   rfout cap_cmim  w=141.4u  l=141.4u    ; 30 pF
rdc   vbat  dc1   0.081
xdc   dc1   gnd   cap_cmim  w=115.5u  l=115.5u    ; 20 pF

.ends pa_balun
