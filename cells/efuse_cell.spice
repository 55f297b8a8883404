* efuse_cell
.subckt efuse_cell BL WL VSS rfuse=1k
* fuse element
Rfuse BL mid {rfuse}
* select: 4 um keeps R_on near 150 ohm at ss_cold
XMsel mid WL VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=5.36u ps=5.36u
.ends efuse_cell
