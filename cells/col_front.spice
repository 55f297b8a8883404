* col_front
.subckt col_front VDDG VSS VBP RDN BL REF

* READ CURRENT SOURCES
* Same unit as the bias master, 1:1. 8 um2 each keeps the current mismatch near 0.8% sigma.
XMsource_bl srcb VBP VDDG VDDG sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XMsource_ref srcr VBP VDDG VDDG sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u

* READ SWITCHES
XMswitch_bl drnb RDN srcb VDDG sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMswitch_ref drnr RDN srcr VDDG sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* BITLINE CLAMPS
* Series nMOS clamps, 8x the replica below: they pass the full 15 uA while the node is under
* the clamp level and pinch off above it, so an open fuse can't pull BL toward VDDG. Wider clamps
* let an open bit line creep higher within the pulse, through more subthreshold current and more
* gate-source coupling.
XMclamp_bl drnb vclamp BL VSS sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMclamp_ref drnr vclamp REF VSS sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
* Diode shunts take over at the hot corners, where the series clamps conduct most below threshold.
* 8 um steals 0.6% of the current at 125 mV at ff_hot.
XMshunt_bl BL BL VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XMshunt_ref REF REF VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u

* CLAMP LEVEL
* The gate of the clamps sits one replica V_GS above 2 uA x 68 kohm (about 0.14 V), so the clamp
* level follows the nMOS threshold at every corner. The leg is on whenever the bias is, not only
* during the read pulse, because its gate node is slow.
XMclamp_source vclamp VBP VDDG VDDG sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMclamp_replica vclamp vclamp vlevel VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRclamp_level vlevel VSS VSS rppd w=0.5u l=130u
* The gate node is weak: without this, an open fuse pinching its clamp off kicks the gate
* 0.25 V up through the drain overlap, and the clamp lets BL rise to 0.55 V. It returns to VDDG,
* not VSS, so the release step lifts the gate near 1 V and the replica pulls it down onto its
* level; charged up from VSS by the 2 uA leg alone it took several hundred ns.
XCclamp_hold vclamp VDDG cap_cmim w=20u l=20u

* REFERENCE LEG
* 4.5 kohm at the typical sheet resistance, over a select replica held on
XRreference REF rmid VSS rppd w=1u l=17.25u
XMreplica rmid VDDG VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
.ends col_front
