well current of kit devices with forward and reverse junctions
* ----------------------------------------------------------------------------
* well_current.sp  bulk current of forward and reverse junctions
* ----------------------------------------------------------------------------
* The well current tests run it in a temporary folder with the kit's models.

.lib cornerMOShv.lib mos_tt

.subckt wells high low
xpfwd  low   low   high  pwell  sg13_hv_pmos  w=10u  l=0.45u  ng=2  m=4
vpwell pwell low   0
xnfwd  low   low   low   nbulk  sg13_hv_nmos  w=10u  l=0.45u  ng=2  m=4
vnbulk high  nbulk 0
xnrev  high  low   high  0      sg13_hv_nmos  w=10u  l=0.45u  ng=2  m=4
.ends wells

vhigh high 0  3.8
vlow  low  0  3.0
xtop  high low wells

.save @n.xtop.xpfwd.nsg13_hv_pmos[ibe] @n.xtop.xnfwd.nsg13_hv_nmos[ibe] @n.xtop.xnrev.nsg13_hv_nmos[ibe]
.save i(v.xtop.vpwell) i(v.xtop.vnbulk)

.control
set filetype=binary
op
write well_current.raw
.endc

.end
