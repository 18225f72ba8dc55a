* ----------------------------------------------------------------------------
* pa_driver.spice  replica-biased tapered inverter chain
* ----------------------------------------------------------------------------

.subckt pa_driver gate g1 en vdd gnd
.ends pa_driver
