* ----------------------------------------------------------------------------
* pa_wells.inc  generated well-current list of the pa instance
* ----------------------------------------------------------------------------
* Written by python3 -m measure.netlist --wells xpa pa ... (make nodes).

.save @n.xpa.xdrv_p.xmrp1.nsg13_lv_pmos[ibe]
.save @n.xpa.xdrv_p.xmrp2.nsg13_lv_pmos[ibe]
.save @n.xpa.xdrv_p.xmtermp.nsg13_lv_pmos[ibe]
.save @n.xpa.xdrv_n.xmrp1.nsg13_lv_pmos[ibe]
.save @n.xpa.xdrv_n.xmrp2.nsg13_lv_pmos[ibe]
.save @n.xpa.xdrv_n.xmtermp.nsg13_lv_pmos[ibe]
.save @n.xpa.xcore_p.xd1.nsg13_hv_pmos[ibe]
.save @n.xpa.xcore_p.xd2.nsg13_hv_pmos[ibe]
.save @n.xpa.xcore_p.xw1a.nsg13_hv_pmos[ibe]
.save @n.xpa.xcore_p.xw1b.nsg13_hv_pmos[ibe]
.save @n.xpa.xcore_p.xw2a.nsg13_hv_pmos[ibe]
.save @n.xpa.xcore_p.xw2b.nsg13_hv_pmos[ibe]
.save @n.xpa.xcore_n.xd1.nsg13_hv_pmos[ibe]
.save @n.xpa.xcore_n.xd2.nsg13_hv_pmos[ibe]
.save @n.xpa.xcore_n.xw1a.nsg13_hv_pmos[ibe]
.save @n.xpa.xcore_n.xw1b.nsg13_hv_pmos[ibe]
.save @n.xpa.xcore_n.xw2a.nsg13_hv_pmos[ibe]
.save @n.xpa.xcore_n.xw2b.nsg13_hv_pmos[ibe]
