Edesense comparator energy and delay

* SUPPLY AND HEADER
Vdd vdd 0 {vdd}
Vheader hdr_n 0 0
Xheader vdd vddg hdr_n 0 header

* GO
* macro timing at 50 MHz: GO high from 10 ns to 20 ns of each cycle, buffered in the gated domain
Vgo go_source 0 pulse(0 {vdd} 10n 150p 150p 9.85n 20n)
Xgo_buffer go go_source vddg 0 sg13g2_buf_4

* DEVICE UNDER TEST
* the ammeter carries the DUT's supply alone
Vmeter vddg vddg_dut 0
Xdut vddg_dut 0 inp inm go q sense_core

* NEXT STAGE
* the isolation clamp on the always-on supply, open
Xclamp clamp_out q vdd vdd 0 sg13g2_and2_1

* DUT INPUTS
* Upper band edge, then lower, then upper again, all behind the blown fuse's 8 kohm and 150 fF.
* An intact bitline is nearer 1 kohm; the larger impedance is kept for both, as it shows more kickback.
Vbitline bitline_source 0 pwl(0 122m 21n 122m 21.15n 22m 41n 22m 41.15n 122m)
XRbitline bitline_source inp 0 rppd w=0.5u l=15.5u
XCbitline inp 0 cap_cmim w=10u l=10u
Vreference reference_source 0 72m
XRreference reference_source inm 0 rppd w=0.5u l=8.6u
XCreference inm 0 cap_cmim w=6u l=6u

* SIBLINGS
* seven cores firing on the same GO, four blown and three intact
Vblown blown_source 0 122m
Vintact intact_source 0 22m
XRsib_p1 blown_source sib_p1 0 rppd w=0.5u l=15.5u
XRsib_p2 blown_source sib_p2 0 rppd w=0.5u l=15.5u
XRsib_p3 blown_source sib_p3 0 rppd w=0.5u l=15.5u
XRsib_p4 blown_source sib_p4 0 rppd w=0.5u l=15.5u
XRsib_p5 intact_source sib_p5 0 rppd w=0.5u l=8.6u
XRsib_p6 intact_source sib_p6 0 rppd w=0.5u l=8.6u
XRsib_p7 intact_source sib_p7 0 rppd w=0.5u l=8.6u
XRsib_m1 reference_source sib_m1 0 rppd w=0.5u l=8.6u
XRsib_m2 reference_source sib_m2 0 rppd w=0.5u l=8.6u
XRsib_m3 reference_source sib_m3 0 rppd w=0.5u l=8.6u
XRsib_m4 reference_source sib_m4 0 rppd w=0.5u l=8.6u
XRsib_m5 reference_source sib_m5 0 rppd w=0.5u l=8.6u
XRsib_m6 reference_source sib_m6 0 rppd w=0.5u l=8.6u
XRsib_m7 reference_source sib_m7 0 rppd w=0.5u l=8.6u
Xsib1 vddg 0 sib_p1 sib_m1 go sib_q1 sense_core
Xsib2 vddg 0 sib_p2 sib_m2 go sib_q2 sense_core
Xsib3 vddg 0 sib_p3 sib_m3 go sib_q3 sense_core
Xsib4 vddg 0 sib_p4 sib_m4 go sib_q4 sense_core
Xsib5 vddg 0 sib_p5 sib_m5 go sib_q5 sense_core
Xsib6 vddg 0 sib_p6 sib_m6 go sib_q6 sense_core
Xsib7 vddg 0 sib_p7 sib_m7 go sib_q7 sense_core

.save v(go) v(q) v(vddg_dut) i(vmeter) v(xdut.fire) v(inp) v(inm)
.tran 10p 66n

.control
run
let power = v(vddg_dut)*i(vmeter)
let input = v(inp) - v(inm)

* COMPLETENESS
* A crossing that is not found keeps the -1 set here. Figures are printed only from a run that
* reached its end with each crossing inside its own cycle and in order.
let t_last = time[length(time)-1]
let go_rise_b = -1
let fire_b = -1
let q_fall_b = -1
let go_rise_c = -1
let fire_c = -1
let q_rise_c = -1

* SECOND CYCLE: Q falls from 1 to 0
meas tran go_rise_b when v(go)=0.5*v(vddg_dut) rise=2
meas tran fire_b when v(xdut.fire)=0.5*v(vddg_dut) rise=2
meas tran q_fall_b when v(q)=0.5*v(vddg_dut) fall=1 from=25n
meas tran energy_b integ power from=25n to=45n
meas tran energy_pre_b integ power from=25n to=q_fall_b
meas tran energy_post_b integ power from=q_fall_b to=39.9n

* THIRD CYCLE: Q rises from 0 to 1
meas tran go_rise_c when v(go)=0.5*v(vddg_dut) rise=3
meas tran fire_c when v(xdut.fire)=0.5*v(vddg_dut) rise=3
meas tran q_rise_c when v(q)=0.5*v(vddg_dut) rise=1 from=45n
meas tran energy_c integ power from=45n to=65n

* KICKBACK
* change of the input differential from GO rising to the firing instant
meas tran input_go_b find input at=go_rise_b
meas tran input_fire_b find input at=fire_b
meas tran input_go_c find input at=go_rise_c
meas tran input_fire_c find input at=fire_c

* FIGURES
let order_b = (go_rise_b gt 25n) and (fire_b gt go_rise_b) and (q_fall_b gt fire_b) and (q_fall_b lt 45n)
let order_c = (go_rise_c gt 45n) and (fire_c gt go_rise_c) and (q_rise_c gt fire_c) and (q_rise_c lt 65n)
let complete = (t_last ge 65n) and order_b and order_c
* the worse of the two cycles (the shorter firing time, since its row is a floor); pre and post
* split the falling cycle at the decision
let delay_ns = 1e9*max(q_fall_b - go_rise_b, q_rise_c - go_rise_c)
let tamp_ns = 1e9*min(fire_b - go_rise_b, fire_c - go_rise_c)
let energy_fj = 1e15*max(energy_b, energy_c)
let energy_pre_fj = 1e15*energy_pre_b
let energy_post_fj = 1e15*energy_post_b
let kick_intact_mv = 1000*(input_fire_b - input_go_b)
let kick_blown_mv = 1000*(input_fire_c - input_go_c)
if complete
  echo "delay_ns = $&delay_ns"
  echo "tamp_ns = $&tamp_ns"
  echo "energy_fj = $&energy_fj"
  echo "energy_pre_fj = $&energy_pre_fj"
  echo "energy_post_fj = $&energy_post_fj"
  echo "kick_intact_mv = $&kick_intact_mv"
  echo "kick_blown_mv = $&kick_blown_mv"
else
  echo "comparator bench: a GO, firing or Q edge was not found in its cycle, no figure printed"
end
.endc
.end
