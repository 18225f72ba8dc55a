* ----------------------------------------------------------------------------
* pa_input_match.spice  L-match from 50 ohm to the first gate
* ----------------------------------------------------------------------------

.subckt pa_input_match rfin gate gnd

.param series_coil = 3.107n    ; 3.43 nH at f0 with the internal inductance of the loss

* ============================================================================
* Series arm
* ============================================================================

xcblock  rfin    nblock  cap_cmim  w=73u  l=73u    ; 8.0 pF DC block, -8 ohm at f0
rcblock  nblock  nseries 0.203                      ; Q = 40
lseries  nseries ncoil   {series_coil}              ; +53 ohm, 45 ohm net with the block
xlseries ncoil   gate    pa_coil_loss  l={series_coil}

* ============================================================================
* Shunt arm
* ============================================================================

* The first inverter's gate capacitance is part of the shunt arm.
xcshunt  nshunt  gnd     cap_cmim  w=19u  l=19u    ; 0.55 pF, steps 50 ohm up to the termination
rcshunt  gate    nshunt  2.98                       ; Q = 40

.ends pa_input_match
