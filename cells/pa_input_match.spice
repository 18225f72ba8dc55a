* ----------------------------------------------------------------------------
* pa_input_match.spice  L-match from 50 ohm to the first gate
* ----------------------------------------------------------------------------

.subckt pa_input_match rfin gate gnd

* ============================================================================
* Series arm
* ============================================================================

xcblock  rfin    nblock  cap_cmim  w=73u  l=73u    ; 8.0 pF DC block, -8 ohm at f0
rcblock  nblock  nseries 0.203                      ; Q = 40
lseries  nseries ncoil   3.43n                      ; +53 ohm, 45 ohm net with the block
rseries  ncoil   gate    3.52                       ; Q = 15

* ============================================================================
* Shunt arm
* ============================================================================

* The first inverter's gate capacitance is part of the shunt arm.
xcshunt  nshunt  gnd     cap_cmim  w=19u  l=19u    ; 0.55 pF, steps 50 ohm up to the termination
rcshunt  gate    nshunt  2.98                       ; Q = 40

.ends pa_input_match
