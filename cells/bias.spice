* bias
.subckt bias VDDG VSS IREF EN VBP

* MASTER
* Same unit as the 16 column sources: V_SG about 0.62 V at ss_cold, leaving IREF near 0.45 V.
XMmaster VBP VBP VDDG VDDG sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XMconnect VBP EN IREF VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u

* PARK
XMpark VBP EN VDDG VDDG sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* FAST START
* A quarter copy of the master compares its current with a 1.7 uA sink. While the copy carries
* less, the kick pulls VBP down hard. It lets go near 45% of the final current, so the master
* finishes the approach alone. A stronger sink would hold the kick half on and VBP low.
XMsense detect VBP VDDG VDDG sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMsink detect VDDG VSS VSS sg13_lv_nmos w=0.5u l=40u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMinvert_p kick detect VDDG VDDG sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMinvert_n kick detect VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMkick VBP kick kickmid VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMkick_enable kickmid EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends bias
