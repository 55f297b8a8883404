* efuse_cell
.subckt efuse_cell BL WL VSS rfuse=1k
* FUSE ELEMENT
Rfuse BL mid {rfuse}

* SELECT
* 4 um at minimum length: R_on about 210 ohm at ss_cold with a 1.08 V word line (limit 300 ohm)
XMsel mid WL VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
.ends efuse_cell
