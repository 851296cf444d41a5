* ----------------------------------------------------------------------------
* supply_leads.inc    Package leads of the supply and ground ports
* ----------------------------------------------------------------------------
* The including deck defines .param vdd. The source keeps the name vsup,
* because the code search alters it.
*
* The datasheet's bonding is the default. A run or a row sets other leads
* through these parameters. A lead resistance of 1e9 leaves its pin
* unbonded, and r_join below 1 ohm ties the three ground pins together off
* the chip, so that they share the vss lead.

.param l_vdd=1n      r_vdd=0.3
.param l_vss=0.2n    r_vss=0.1
.param l_vss_in=0.2n r_vss_in=0.1
.param l_vss_out=0.2n r_vss_out=0.1
.param r_join=1e9

* Supply
vsup  vsrc     0        {vdd}
lvdd  vsrc     vdd_lead {l_vdd}
rvdd  vdd_lead vdd      {r_vdd}

* Grounds
lvss  vss      vss_lead {l_vss}
rvss  vss_lead 0        {r_vss}
lvsi  vss_in   vsi_lead {l_vss_in}
rvsi  vsi_lead 0        {r_vss_in}
lvso  vss_out  vso_lead {l_vss_out}
rvso  vso_lead 0        {r_vss_out}

* Grounds joined off the chip
rjin  vss_in   vss      {r_join}
rjout vss_out  vss      {r_join}
