* ----------------------------------------------------------------------------
* pa_core_devices.inc  generated devices of pa_core
* ----------------------------------------------------------------------------
* Written by python3 -m measure.devices cells/pa_core.spice pa_core xm1 xm2 xm3 (make nodes).

.subckt pa_core_xm1 d g s b
xm1 d g s b sg13_lv_nmos w=10u l=0.13u ng=2 m=100
.ends pa_core_xm1

.subckt pa_core_xm2 d g s b
xm2 d g s b sg13_hv_nmos w=20u l=0.45u ng=4 m=100
.ends pa_core_xm2

.subckt pa_core_xm3 d g s b
xm3 d g s b sg13_hv_nmos w=20u l=0.45u ng=4 m=100
.ends pa_core_xm3

