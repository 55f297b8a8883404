* sense_core
.subckt sense_core VDDG VSS INP INM GO Q

* GO INVERTER
* light load: three reset gates and a keeper gate
XMgo_n go_bar GO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMgo_p go_bar GO VDDG VDDG sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* PREAMPLIFIER TAIL
* The tail is a switch long enough to be its own current source (about 14 uA at tt). No bias line
* reaches the core, and the replica below tracks whatever current it gives.
XMtail tail tail_bar VDDG VDDG sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* INPUT PAIR
* 0.9 um2 each for about 3.3 mV sigma; W/L of 10 keeps them near weak inversion for gain
XMin_p out_p INP tail VDDG sg13_lv_pmos w=3u l=0.3u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMin_m out_m INM tail VDDG sg13_lv_pmos w=3u l=0.3u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* CROSS-COUPLED LOADS
* a tenth of the inputs' area: pull the output common mode down, add gain after the tail stops
XMcross_p out_p out_m VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMcross_m out_m out_p VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* PREAMPLIFIER RESET
* minimum size: 10 ns of GO low to clear
XMreset_p out_p go_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMreset_m out_m go_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* INTEGRATION CAPACITORS
* 13.5 fF each sets the integrated charge, and so the noise, apart from the input size
XCint_p out_p VSS cap_cmim w=3u l=3u
XCint_m out_m VSS cap_cmim w=3u l=3u

* REPLICA DELAY
* A scaled copy of one preamplifier side charges its own capacitor. It trips when the preamplifier
* outputs reach about 0.4 V and follows the tail over corners. t_amp is about 1.5 ns at tt on this
* schematic; the drawn core, extracted, fires about 2.5 ns after GO at tt (its replica node carries
* 4.3 fF of wiring beside XCrep).
* quarter of the tail's W/L: half of one side's current
XMrep_tail rep_tail tail_bar VDDG VDDG sg13_lv_pmos w=0.15u l=1.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* quarter width of one input, gate at VSS as the bitlines nearly are
XMrep_in replica VSS rep_tail VDDG sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XMrep_reset replica go_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* sets t_amp
XCrep replica VSS cap_cmim w=1.6u l=1.6u

* FIRING LATCH
* trip inverter skewed low, near an nMOS threshold
XMtrip_n rep_bar replica VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMtrip_p rep_bar replica VDDG VDDG sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* The keeper pulls the replica to VDDG once tripped, so the trip inverter draws no crowbar current
* for the rest of GO. Its GO switch lets the reset win when GO falls.
XMkeep_go keep go_bar VDDG VDDG sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMkeep replica rep_bar keep VDDG sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* fire drives one inverter
XMfire_n fire rep_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMfire_p fire rep_bar VDDG VDDG sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* fire_bar drives the latch tail and four clear gates
XMfireb_n fire_bar fire VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfireb_p fire_bar fire VDDG VDDG sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* TAIL ENABLE
* tail_bar = not (GO and not tripped): the firing latch turns the tail and the replica off
XMen_n1 tail_bar GO en_mid VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMen_n2 en_mid rep_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMen_p1 tail_bar GO VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMen_p2 tail_bar rep_bar VDDG VDDG sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* LATCH
* pMOS input latch with cross-coupled pMOS above the outputs: the losing side's path is cut once
* decided, so a long GO draws nothing through the latch
XMlatch_tail latch_tail fire_bar VDDG VDDG sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 0.4 um2: about 5 mV latch offset, a sixth of it at the input
XMlatch_in_p stack_p out_p latch_tail VDDG sg13_lv_pmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMlatch_in_m stack_m out_m latch_tail VDDG sg13_lv_pmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* regeneration pair, half the input width for a small load on the outputs
XMlatch_pp decide_p decide_m stack_p VDDG sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMlatch_pm decide_m decide_p stack_m VDDG sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMlatch_np decide_p decide_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMlatch_nm decide_m decide_p VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* LATCH RESET
* minimum size; the stack nodes are cleared too, so no decision is remembered
XMclear_p decide_p fire_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMclear_m decide_m fire_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMclear_sp stack_p fire_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMclear_sm stack_m fire_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* OUTPUT HOLD LATCH
* NOR set-reset pair, minimum nMOS and twice-width series pMOS: both decision nodes are low in
* reset, so Q holds from the decision through GO low until the next decision
XMhold_n1 hold decide_m VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMhold_n2 hold hold_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMhold_p1 hold_s decide_m VDDG VDDG sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMhold_p2 hold hold_bar hold_s VDDG sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMholdb_n1 hold_bar decide_p VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMholdb_n2 hold_bar hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMholdb_p1 holdb_s decide_p VDDG VDDG sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMholdb_p2 hold_bar hold holdb_s VDDG sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* POWER-UP STATE
* Minimum MIM plates: hold_bar follows a rising VDDG while hold stays at VSS, so Q wakes at 0
* with GO low. 1.15 um because the kit's deck refuses the PCell's 1.14 um (MIM.f asks for 1.3 um2).
XCwake_bar hold_bar VDDG cap_cmim w=1.15u l=1.15u
XCwake hold VSS cap_cmim w=1.15u l=1.15u

* OUTPUT BUFFER
* keeps the next stage's load off the hold latch
XMq_n Q hold_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMq_p Q hold_bar VDDG VDDG sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends sense_core
