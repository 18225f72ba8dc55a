gate_z: gate impedance of the stack devices of pa_core at f0
* ----------------------------------------------------------------------------
* gate_z.sp  gate impedance of M1, M2 and M3 at f0
* ----------------------------------------------------------------------------

.param g2ratio = 0.579
.param vds     = 0.1

* ============================================================================
* Devices in their on state
* ============================================================================

* Each device is the core's own line, taken from cells/pa_core.spice by make
* nodes. Drain and source sit on DC sources, so the gate sees the device with
* both ends at AC ground. M3's gate is held at vbat, near its level under
* drive while the stack conducts.
vg1  g1  0  dc {vdd}          ac 1
vd1  d1  0  dc {vds}
xm1  d1  g1  0  0  pa_core_xm1

vg2  g2  0  dc {g2ratio*vbat}  ac 1
vd2  d2  0  dc {vds}
xm2  d2  g2  0  0  pa_core_xm2

vg3  g3  0  dc {vbat}          ac 1
vd3  d3  0  dc {vds}
xm3  d3  g3  0  0  pa_core_xm3

.include $ROOT/benches/pa_core_devices.inc

.control
ac lin 1 2.45g 2.45g

let z1 = -1/i(vg1)
let z2 = -1/i(vg2)
let z3 = -1/i(vg3)
let m1_gate_re_ohm = real(z1)
let m1_gate_im_ohm = imag(z1)
let m2_gate_re_ohm = real(z2)
let m2_gate_im_ohm = imag(z2)
let m3_gate_re_ohm = real(z3)
let m3_gate_im_ohm = imag(z3)
echo "m1_gate_re_ohm = $&m1_gate_re_ohm"
echo "m1_gate_im_ohm = $&m1_gate_im_ohm"
echo "m2_gate_re_ohm = $&m2_gate_re_ohm"
echo "m2_gate_im_ohm = $&m2_gate_im_ohm"
echo "m3_gate_re_ohm = $&m3_gate_re_ohm"
echo "m3_gate_im_ohm = $&m3_gate_im_ohm"
.endc

.end
