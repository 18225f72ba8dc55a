rc step for the raw reader tests
* ----------------------------------------------------------------------------
* rc_raw.sp  RC step written as binary and ascii raw files
* ----------------------------------------------------------------------------
* The raw reader tests run it in a temporary folder.

v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1p

.control
tran 0.5n 5n 0 0.5n
set filetype=binary
write rc_binary.raw v(in) v(out) i(v1)
set filetype=ascii
write rc_ascii.raw v(in) v(out) i(v1)
.endc

.end
