* ----------------------------------------------------------------------------
* supply_leads.inc    Package leads of the supply and ground ports
* ----------------------------------------------------------------------------
* The including deck defines .param vdd. The source keeps the name vsup,
* because the code search alters it.

vsup  vsrc     0        {vdd}
lvdd  vsrc     vdd_lead 1n
rvdd  vdd_lead vdd      0.3
lvss  vss      vss_lead 0.2n
rvss  vss_lead 0        0.1
lvsi  vss_in   vsi_lead 0.2n
rvsi  vsi_lead 0        0.1
lvso  vss_out  vso_lead 0.2n
rvso  vso_lead 0        0.1
