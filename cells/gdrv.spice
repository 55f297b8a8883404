* gdrv
.subckt gdrv VDDG VSS WLI0 WLI1 WLI2 WLI3 RDI GOI SELI_LO SELI_HI WL0 WL1 WL2 WL3 RDN GO SEL_LO SEL_HI

* WORD LINE DRIVERS
* Each drives eight 4 um select gates and 80 um of word line, about 120 fF.
XMwl0_first_p wlb0 WLI0 VDDG VDDG sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMwl0_first_n wlb0 WLI0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMwl0_last_p WL0 wlb0 VDDG VDDG sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMwl0_last_n WL0 wlb0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

XMwl1_first_p wlb1 WLI1 VDDG VDDG sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMwl1_first_n wlb1 WLI1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMwl1_last_p WL1 wlb1 VDDG VDDG sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMwl1_last_n WL1 wlb1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

XMwl2_first_p wlb2 WLI2 VDDG VDDG sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMwl2_first_n wlb2 WLI2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMwl2_last_p WL2 wlb2 VDDG VDDG sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMwl2_last_n WL2 wlb2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

XMwl3_first_p wlb3 WLI3 VDDG VDDG sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMwl3_first_n wlb3 WLI3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMwl3_last_p WL3 wlb3 VDDG VDDG sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMwl3_last_n WL3 wlb3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* READ ENABLE
* One stage, as RDN is the complement of RDI: its delay is within a stage of the two-stage paths.
XMrd_p RDN RDI VDDG VDDG sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMrd_n RDN RDI VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* FIRE ENABLE
XMgo_first_p gob GOI VDDG VDDG sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMgo_first_n gob GOI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMgo_last_p GO gob VDDG VDDG sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMgo_last_n GO gob VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* LEG SELECT DRIVERS
* Each drives eight 20 um switch gates and the line across the columns, about 200 fF. The lines
* are set at EN and held for the read, so the word line's sizes are ample.
XMsel_lo_first_p selb_lo SELI_LO VDDG VDDG sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMsel_lo_first_n selb_lo SELI_LO VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsel_lo_last_p SEL_LO selb_lo VDDG VDDG sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMsel_lo_last_n SEL_LO selb_lo VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

XMsel_hi_first_p selb_hi SELI_HI VDDG VDDG sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMsel_hi_first_n selb_hi SELI_HI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsel_hi_last_p SEL_HI selb_hi VDDG VDDG sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMsel_hi_last_n SEL_HI selb_hi VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends gdrv
