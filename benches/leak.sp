* power-down leakage of the shadow bit, the sequencer and the always-on devices of the IREF check
.include $ROOT/build/logic/edesense_logic.spice

* SUPPLIES
* Each part has its own source so that its current can be read alone.
Vbit0  vdd_bit0  0 {vdd}
Vbit1  vdd_bit1  0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vadded vdd_added 0 {vdd}

* SHADOW BITS
* Both are cleared, then bit 1 is written with D = 1; D and LD then rest low as in power-down.
Vclr   clr_source 0 pulse(0 {vdd} 20n 150p 150p 20n 1)
Rclr   clr_source clr 200
Vld    ld_source  0 pulse(0 {vdd} 100n 150p 150p 20n 1)
Rld    ld_source  ld 200
Vd1    d1_source  0 pwl(0 0 80n 0 80.15n {vdd} 140n {vdd} 140.15n 0)
Rd1    d1_source  d1 200
Rd0    d0 0 200
Xbit0  vdd_bit0 0 d0 ld clr q0 shadow_bit
Xbit1  vdd_bit1 0 d1 ld clr q1 shadow_bit
XCq0   q0 0 cap_cmim w=3.2u l=3.2u
XCq1   q1 0 cap_cmim w=3.2u l=3.2u

* SEQUENCER INTO POWER-DOWN
* Reset, a released start (supply up, settle count running), then PD high with CLK stopped low.
Vrst   rst_source 0 pwl(0 0 20n 0 20.15n {vdd})
Rrst   rst_source rst_n 200
Vpd    pd_source  0 pwl(0 {vdd} 30n {vdd} 30.15n 0 200n 0 200.15n {vdd})
Rpd    pd_source  pd 200
Vclk   clk_source 0 pulse(0 {vdd} 40n 150p 150p 9.85n 20n 8)
Rclk   clk_source clk 200
Rqr0 qr0 0 200
Rqr1 qr1 0 200
Rqr2 qr2 0 200
Rqr3 qr3 0 200
Rqr4 qr4 0 200
Rqr5 qr5 0 200
Rqr6 qr6 0 200
Rqr7 qr7 0 200
* MR high through power-down, the case that the hv gates are for; IOK low, as the unpowered bias
* leaves it
Vmr    mr_source 0 {vdd}
Rmr0   mr_source mr0 200
Rmr1   mr_source mr1 200
Riok   iok 0 200
Xlogic vdd_logic 0 clk rst_n pd mr0 mr1 iok qr0 qr1 qr2 qr3 qr4 qr5 qr6 qr7 ready
+ iref_ok dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 ldl0 ldl1 ldl2 ldl3 clrl hdr_n en kick wli0 wli1 wli2 wli3
+ rdi goi seli_lo seli_hi edesense_logic

* ADDED ALWAYS-ON DEVICES (design review B6)
* A copy of what the margin read and the IREF check add to the shell, on a supply of its own, in
* the power-down state: the two MR gates with MR high and `active` low, the hold gates of KICK and
* the two reference selects and those of the IREF_OK latch's LD and D with every input low as the
* unpowered core and the PD chain leave them, and the IREF_OK latch holding 1, written as bit 1 is.
Xadd_mr0   vdd_added 0 mr0 0 add_mr_core0 logic_and2
Xadd_mr1   vdd_added 0 mr1 0 add_mr_core1 logic_and2
Xadd_kick  vdd_added 0 0 0 add_kick logic_and2
Xadd_sello vdd_added 0 0 0 add_sel_lo logic_and2
Xadd_selhi vdd_added 0 0 0 add_sel_hi logic_and2
Xadd_ld_ok vdd_added 0 0 0 add_ld_ok logic_and2
Xadd_d_ok  vdd_added 0 0 0 add_d_ok logic_and2
Xadd_latch vdd_added 0 d1 ld clr add_q shadow_bit
XCadd_q    add_q 0 cap_cmim w=3.2u l=3.2u

.save i(Vbit0) i(Vbit1) i(Vlogic) i(Vadded) v(q0) v(q1) v(add_q) v(hdr_n) v(en) v(xlogic.vddl)
.tran 0.1n 20u 0 10n

.control
run
meas tran bit0_amp avg i(Vbit0) from=19u to=20u
meas tran bit1_amp avg i(Vbit1) from=19u to=20u
meas tran logic_amp avg i(Vlogic) from=19u to=20u
meas tran added_amp avg i(Vadded) from=19u to=20u
meas tran added_q_end find v(add_q) at=20u
meas tran q0_end find v(q0) at=20u
meas tran q1_end find v(q1) at=20u
meas tran vddl_top max v(xlogic.vddl) from=150n to=200n
meas tran vddl_end find v(xlogic.vddl) at=20u
meas tran hdr_n_end find v(hdr_n) at=20u
let shadow_bit0_na = -bit0_amp*1e9
let shadow_bit1_na = -bit1_amp*1e9
let logic_pd_na = -logic_amp*1e9
let added_pd_na = -added_amp*1e9
let added_latch_mv = added_q_end*1e3
let q0_held_mv = q0_end*1e3
let q1_held_mv = q1_end*1e3
let logic_supply_on_mv = vddl_top*1e3
let logic_supply_pd_mv = vddl_end*1e3
let hdr_n_pd_mv = hdr_n_end*1e3

* COMPLETENESS
* A transient that stops ('timestep too small') ends before 20 us and leaves its windows empty:
* then no figure is printed.
let t_last = time[length(time)-1]
if t_last ge 19.999u
  echo "shadow_bit0_na = $&shadow_bit0_na"
  echo "shadow_bit1_na = $&shadow_bit1_na"
  echo "logic_pd_na = $&logic_pd_na"
  echo "added_pd_na = $&added_pd_na"
  echo "added_latch_mv = $&added_latch_mv"
  echo "q0_held_mv = $&q0_held_mv"
  echo "q1_held_mv = $&q1_held_mv"
  echo "logic_supply_on_mv = $&logic_supply_on_mv"
  echo "logic_supply_pd_mv = $&logic_supply_pd_mv"
  echo "hdr_n_pd_mv = $&hdr_n_pd_mv"
else
  echo "leakage bench: the transient stopped before 20 us, no figure printed"
end
.endc
.end
