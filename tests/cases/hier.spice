* ----------------------------------------------------------------------------
* hier.spice  two-level netlist for the flattening tests
* ----------------------------------------------------------------------------

.subckt leaf in out vdd gnd
xn   out  in   gnd  gnd  sg13_lv_nmos  w=1u  l=0.13u
xp   out  in   vdd
+    vdd  sg13_lv_pmos  w = 2u  l=0.13u   ; continued line
r1   out  gnd  1k
.ends leaf

.subckt mid a y vbat vdd gnd
xl1  a    n1   vdd   gnd  leaf
xl2  n1   y    vdd   gnd  leaf
xh   vbat y    n1    gnd  sg13_hv_nmos  w=10u  l=0.45u  m=4
.ends mid

xtop in out vbat vdd 0 mid
.control
xq a b c d sg13_lv_nmos
.endc
