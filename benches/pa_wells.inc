* ----------------------------------------------------------------------------
* pa_wells.inc  generated well-current list of the pa instance
* ----------------------------------------------------------------------------
* Written by python3 -m measure.netlist --wells xpa pa ... (make nodes).

.save @n.xpa.xdrv_p.xmrp.nsg13_lv_pmos[ibe]
.save @n.xpa.xdrv_n.xmrp.nsg13_lv_pmos[ibe]
.save @n.xpa.xcore_p.xd1.nsg13_hv_pmos[ibe]
.save @n.xpa.xcore_p.xd2.nsg13_hv_pmos[ibe]
.save @n.xpa.xcore_n.xd1.nsg13_hv_pmos[ibe]
.save @n.xpa.xcore_n.xd2.nsg13_hv_pmos[ibe]
