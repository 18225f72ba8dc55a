staircase  known sines for the staircase reader tests
* ----------------------------------------------------------------------------
* staircase_raw.sp  three drive levels of known power and phase
* ----------------------------------------------------------------------------
* The staircase tests run it in a temporary folder and type in the same
* levels: source amplitudes of 0.1, 1 and 0.5 V, output amplitudes of 1, 3
* and 2 V, and output phases of -30, 45 and 170 degrees against the source.

.param f0 = 2.45e9

* ============================================================================
* Levels
* ============================================================================

venv   env    0  pwl(0 0 5n 0 6n 0.1 25n 0.1 26n 1 45n 1 46n 0.5 65n 0.5)
vout   outenv 0  pwl(0 0 5n 0 6n 1   25n 1   26n 3 45n 3 46n 2   65n 2)
vphase phase  0  pwl(0 0 5n 0 6n -30 25n -30 26n 45 45n 45 46n 170 65n 170)

* ============================================================================
* Sources and output
* ============================================================================

bsrc_p src_p  0  v = v(env)*sin(2*pi*{f0}*time)
bsrc_n src_n  0  v = -v(env)*sin(2*pi*{f0}*time)
bout   rfout  0  v = v(outenv)*sin(2*pi*{f0}*time + v(phase)*pi/180)
rsrc_p src_p  0  1k
rsrc_n src_n  0  1k
rout   rfout  0  1k

.control
tran 2p 65n 0 2p
set filetype=binary
write staircase_binary.raw v(src_p) v(src_n) v(rfout) v(env)
set filetype=ascii
write staircase_ascii.raw v(src_p) v(src_n) v(rfout) v(env)
.endc

.end
