* ----------------------------------------------------------------------------
* pa_balun.spice  drain network and lumped balun to 50 ohm
* ----------------------------------------------------------------------------

* Coils carry their Q = 15 series resistor and capacitors their Q = 40 one.
* Values assume 0.9 pF of stack and detector capacitance at each drain.

.subckt pa_balun d_p d_n rfout vbat gnd

* ============================================================================
* Series drain coils
* ============================================================================

* 0.65 nH resonates the drain capacitance at 3f0 once x_p and x_n are shorted
lsp   d_p   lsp1  0.648n
rsp   lsp1  x_p   0.665
lsn   d_n   lsn1  0.648n
rsn   lsn1  x_n   0.665

* ============================================================================
* Harmonic traps
* ============================================================================

* second harmonic, common mode, one series trap at each drain
lt2p  d_p   t2p1  4.66n
rt2p  t2p1  t2p2  4.782
rc2p  t2p2  t2p3  7.174
xc2p  t2p3  gnd   cap_cmim  w=12.29u  l=12.29u    ; 0.226 pF
lt2n  d_n   t2n1  4.66n
rt2n  t2n1  t2n2  4.782
rc2n  t2n2  t2n3  7.174
xc2n  t2n3  gnd   cap_cmim  w=12.29u  l=12.29u

* third harmonic, differential, across the coil ends
lt3   x_p   t31   1.352n
rt3   t31   t32   1.387
rc3   t32   t33   4.683
xc3   t33   x_n   cap_cmim  w=15.21u  l=15.21u    ; 0.347 pF

* ============================================================================
* Transformer
* ============================================================================

* Centre-tapped primary of two 1.02 nH halves (k = 0.6 between them), each
* coupled at k = 0.716 to the secondary, which is k = 0.8 in the differential
* mode. The secondary has no DC path to vbat, so its cold end is grounded.
lpa   x_p   lpa1  1.024n
rpa   lpa1  vbat  1.051
lpb   vbat  lpb1  1.024n
rpb   lpb1  x_n   1.051
lsec  sec   lsec1 1.974n
rsec  lsec1 gnd   2.026
kpp   lpa   lpb   0.6
kpa   lpa   lsec  0.716
kpb   lpb   lsec  0.716

* ============================================================================
* Secondary tuning, output block and centre-tap decoupling
* ============================================================================

rc2   sec   c21   2.143
xc2   c21   gnd   cap_cmim  w=22.48u  l=22.48u    ; 0.758 pF
rbo   sec   bo1   0.054
xbo   bo1   rfout cap_cmim  w=141.4u  l=141.4u    ; 30 pF
rdc   vbat  dc1   0.081
xdc   dc1   gnd   cap_cmim  w=115.5u  l=115.5u    ; 20 pF

.ends pa_balun
