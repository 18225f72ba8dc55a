* ----------------------------------------------------------------------------
* pa_input_match.spice  L-match from 50 ohm to the first gate
* ----------------------------------------------------------------------------

.subckt pa_input_match rfin gate gnd
.ends pa_input_match
