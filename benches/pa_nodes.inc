* ----------------------------------------------------------------------------
* pa_nodes.inc  generated MOS node list of the pa instance
* ----------------------------------------------------------------------------
* Written by python3 -m measure.netlist xpa pa ... (make nodes).

.save v(en) v(trim0) v(trim1) v(trim2) v(trim3) v(vbat)
.save v(vdd) v(xpa.dcore_n) v(xpa.dcore_p) v(xpa.g1_n) v(xpa.g1_p) v(xpa.g1drv_n)
.save v(xpa.g1drv_p) v(xpa.g2) v(xpa.gate_n) v(xpa.gate_p) v(xpa.nb_n) v(xpa.nb_p)
.save v(xpa.tbias_n) v(xpa.tbias_p) v(xpa.xbias.enb) v(xpa.xbias.nc) v(xpa.xbias.nr) v(xpa.xbias.nx)
.save v(xpa.xbias.pc) v(xpa.xbias.pcsum) v(xpa.xbias.pg) v(xpa.xbias.rtop) v(xpa.xbias.sbot) v(xpa.xbias.sgate)
.save v(xpa.xbias.stop) v(xpa.xbias.sum) v(xpa.xbias.xbit0.drain) v(xpa.xbias.xbit0.top) v(xpa.xbias.xbit1.drain) v(xpa.xbias.xbit1.top)
.save v(xpa.xbias.xbit2.drain) v(xpa.xbias.xbit2.top) v(xpa.xbias.xbit3.drain) v(xpa.xbias.xbit3.top) v(xpa.xbias.xfixed.drain) v(xpa.xbias.xfixed.top)
.save v(xpa.xbias.xin) v(xpa.xbias.xn) v(xpa.xbias.xp) v(xpa.xbias.xpcleg.drain) v(xpa.xbias.xpcleg.top) v(xpa.xcore_n.g3)
.save v(xpa.xcore_n.mid) v(xpa.xcore_n.na) v(xpa.xcore_n.pk) v(xpa.xcore_n.w1) v(xpa.xcore_n.w2) v(xpa.xcore_p.g3)
.save v(xpa.xcore_p.mid) v(xpa.xcore_p.na) v(xpa.xcore_p.pk) v(xpa.xcore_p.w1) v(xpa.xcore_p.w2) v(xpa.xdrv_n.bias)
.save v(xpa.xdrv_n.enb) v(xpa.xdrv_n.nand) v(xpa.xdrv_n.out1) v(xpa.xdrv_n.out2) v(xpa.xdrv_n.rep) v(xpa.xdrv_n.rtop)
.save v(xpa.xdrv_n.stack) v(xpa.xdrv_p.bias) v(xpa.xdrv_p.enb) v(xpa.xdrv_p.nand) v(xpa.xdrv_p.out1) v(xpa.xdrv_p.out2)
.save v(xpa.xdrv_p.rep) v(xpa.xdrv_p.rtop) v(xpa.xdrv_p.stack)
