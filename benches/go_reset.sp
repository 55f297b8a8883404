edesense go_reset: the GO latch's reset against its gate on the flow's routed sequencer, with and without the hold buffer

* The GO latch (sg13g2_dllrq_1) takes RD on D and on RESET_B. RD rises on the rising edge of the
* gated clock, the edge that closes the latch (GATE_N rising), so the reset must stay asserted
* until the latch has closed: the removal check that the flow meets with a hold buffer on RESET_B.
* build/go_reset/edesense_seq_routed.spice (logic/flow_spice.py, from the flow's final netlist and
* SPEF) holds the routed core as the flow leaves it and the same core with that buffer taken out;
* both run side by side from one clock and one reset. Each prints the times at the latch's pins,
* at half supply, and whether GO ever rose while the latch was meant to be closed.
*
* The least safe skew of the latch itself is then found on a lone sg13g2_dllrq_1 driven by ramps
* with the routed pins' slews, in 3 ns runs with search = 1, which hold the latch alone: once
* with D and RESET_B rising together (the wiring without the buffer), once with D leading RESET_B
* by the routed core's lead (with it). Each margin is the routed skew less that least safe skew.
*
* The routed copy also gives the order of the strobes of the margin read and the IREF check: KICK
* and SEL_HI (MR = 00) against EN, the kick's length, and the IREF_OK latch's strobe LD_OK against
* its data IREF_OK and against LD3 and EN. IOK is high from the start and falls in row 3's read, so
* that the last row's sample changes IREF_OK on the edge one cycle before LD_OK rises, the
* closest that the sequencer brings them.

.include $ROOT/build/go_reset/edesense_seq_routed.spice
.include $ROOT/logic/always_on.spice

.param t_reset=50n t_end=500n search=0 t_iok_low=390n
* the lone latch: gate edge, ramps (0 to 100%), skew of RESET_B after GATE_N and lead of D, all
* at half supply; the search sets them
.param t_lone=1n tr_gate=50p tr_data=50p skew=0.5n lead=0

.if (search == 0)
* SUPPLIES
* Rising from 0 V over 20 ns with RST_N low, as in the mode-change bench: at ss_cold the operating
* point with the supplies up fails (gmin and source stepping both, at the clock driver). The core
* runs from the supply directly, not through the shell's header as in the macro.
Vcore vcore 0 pwl(0 0 20n {vdd})
Vpins vpins 0 pwl(0 0 20n {vdd})

* CLOCK AND RESET, AS IN THE READ BENCH
* PD stays low, as the core's own PD input is tied to VSS in the shell; RST_N rises 50 ns in.
Vclock clock_raw 0 pulse(0 {vdd} 5n 150p 150p 9.85n 20n)
Xclock_driver CLK clock_raw vpins 0 sg13g2_buf_4
Vreset reset_raw 0 pwl(0 0 {t_reset} 0 {t_reset+0.2n} {vdd})
Xreset_driver RST_N reset_raw vpins 0 sg13g2_buf_2

* IREF FLAG
* High through the settle and rows 0 to 2, low from within row 3's read (release at 50 ns, EN at
* 85 ns, row 3's read from 385 to 405 ns).
Vmr_low mr_low 0 0
Viok iok_raw 0 pwl(0 0 20n {vdd} {t_iok_low} {vdd} {t_iok_low+0.2n} 0)
Xiok_driver IOK iok_raw vpins 0 sg13g2_buf_2

* THE ROUTED CORE AND ITS COPY WITHOUT THE HOLD BUFFER
* QR are held low; the fuse data plays no part in the order of RD and GATE_N. MR = 00.
Xrouted vcore 0 CLK RST_N 0 mr_low mr_low IOK 0 0 0 0 0 0 0 0 READY_r
+ D0_r D1_r D2_r D3_r D4_r D5_r D6_r D7_r LD0_r LD1_r LD2_r LD3_r CLR_r HDR_N_r EN_r KICK_r
+ SEL_LO_r SEL_HI_r WLI0_r WLI1_r WLI2_r WLI3_r RDI_r GOI_r IREF_OK_r LD_OK_r edesense_seq_routed
Xbypassed vcore 0 CLK RST_N 0 mr_low mr_low IOK 0 0 0 0 0 0 0 0 READY_b
+ D0_b D1_b D2_b D3_b D4_b D5_b D6_b D7_b LD0_b LD1_b LD2_b LD3_b CLR_b HDR_N_b EN_b KICK_b
+ SEL_LO_b SEL_HI_b WLI0_b WLI1_b WLI2_b WLI3_b RDI_b GOI_b IREF_OK_b LD_OK_b edesense_seq_bypassed
* RD and GO each drive one input of the shell's hv output gate; the core buffers every output,
* so the other pins are left unloaded.
Xload_rd_r vpins 0 RDI_r vpins rd_hold_r logic_and2
Xload_go_r vpins 0 GOI_r vpins go_hold_r logic_and2
Xload_rd_b vpins 0 RDI_b vpins rd_hold_b logic_and2
Xload_go_b vpins 0 GOI_b vpins go_hold_b logic_and2
* and so do the new strobes of the routed copy
Xload_kick_r vpins 0 KICK_r vpins kick_hold_r logic_and2
Xload_sel_hi_r vpins 0 SEL_HI_r vpins sel_hi_hold_r logic_and2
Xload_ld_ok_r vpins 0 LD_OK_r vpins ld_ok_hold_r logic_and2
Xload_iref_ok_r vpins 0 IREF_OK_r vpins d_ok_hold_r logic_and2
.else
* THE LONE LATCH
* Ramps straight onto its pins; Q drives a sg13g2_buf_1, as GO does in the core.
Vcore vcore 0 {vdd}
Vgate_lone gate_lone 0 pwl(0 0 {t_lone-tr_gate/2} 0 {t_lone+tr_gate/2} {vdd})
Vreset_lone reset_lone 0 pwl(0 0 {t_lone+skew-tr_data/2} 0 {t_lone+skew+tr_data/2} {vdd})
Vd_lone d_lone 0 pwl(0 0 {t_lone+skew-lead-tr_data/2} 0 {t_lone+skew-lead+tr_data/2} {vdd})
Xlatch_lone go_lone d_lone gate_lone reset_lone vcore 0 sg13g2_dllrq_1
Xload_lone go_lone_out go_lone vcore 0 sg13g2_buf_1
.endif

.options method=gear reltol=1e-4 abstol=1e-10
.csparam vhalf={vdd/2} vlow={0.1*vdd} vhigh={0.9*vdd} t_end={t_end}

.control
set vh = "$&vhalf"
set vq = "$&vlow"
set valid_r = 0
set valid_b = 0
tran 2p $&t_end 0 200p

* COMPLETENESS
* A transient that stops leaves a short time vector (or none), and a measurement that finds
* nothing keeps the -1 set before it. A copy's figures are printed only from a run that reached
* t_end with every crossing of every RD pulse found; the search runs only if both copies have them.
let t_last = -1
let t_last = time[length(time)-1]
if t_last ge 0
  let t_last_ns = 1e9 * t_last
  echo "t_last_ns = $&t_last_ns"
end
if t_last lt (t_end - 1n)
  echo "go_reset incomplete: the transient stopped early, no figure printed"
end

* ROUTED PINS
* For each copy (_r routed, _b without the buffer) and each RD pulse (one a row): the GATE_N rise
* that launches RD (the first after D's rise less 5 ns), the skews of D and RESET_B after it, the
* GATE_N fall that opens the latch and GO's rise after it, the recovery to the next GATE_N rise;
* then RESET_B's fall after the GATE_N rise that ends RD, and GO's fall. The least skews, recovery
* and opening delay over the pulses are printed, with the greatest assertion and clearing
* delays. go_early_mv is GO's peak from a launching edge until the latch opens, go_idle_mv its
* peak while RD is low after GO has cleared (from 1 ns after); both over every pulse. GO's rises
* through half supply are counted at the latch and at the core's pin, to equal RD's.
foreach k 1 2
  if $k = 1
    set c = r
    set x = xrouted
  else
    set c = b
    set x = xbypassed
  end
  let valid = t_last ge (t_end - 1n)
  if valid
    let last = length(time) - 1
    let before = last - 1
    let above = v({$x}.probe_D) gt $vh
    let rd_rises = mean((above[1,$&last] - above[0,$&before]) gt 0.5) * last
    let above = v({$x}.probe_Q) gt $vh
    let go_rises = mean((above[1,$&last] - above[0,$&before]) gt 0.5) * last
    let above = v(GOI_{$c}) gt $vh
    let goi_rises = mean((above[1,$&last] - above[0,$&before]) gt 0.5) * last
    let valid = rd_rises ge 1
  end
  if valid
    let d_ns = 1e3
    let removal_ns = 1e3
    let recovery_ns = 1e3
    let go_open_ns = 1e3
    let assert_ns = -1e3
    let go_clear_ns = -1e3
    let go_early = 0
    let go_idle = 0
    let j = 1
    while j <= rd_rises
      let t_d = -1
      let t_gate = -1
      let t_release = -1
      let t_open = -1
      let t_go = -1
      let t_recover = -1
      let early = -1
      let t_d_fall = -1
      let t_gate_end = -1
      let t_assert = -1
      let t_go_fall = -1
      let t_next = -1
      let idle = -1
      meas tran t_d when v({$x}.probe_D)=$vh rise=$&j
      let t_from = t_d - 5n
      meas tran t_gate when v({$x}.probe_GATE_N)=$vh rise=1 td=$&t_from
      meas tran t_release when v({$x}.probe_RESET_B)=$vh rise=$&j
      meas tran t_open when v({$x}.probe_GATE_N)=$vh fall=1 td=$&t_gate
      meas tran t_go when v({$x}.probe_Q)=$vh rise=$&j
      meas tran t_recover when v({$x}.probe_GATE_N)=$vh rise=1 td=$&t_open
      meas tran early max v({$x}.probe_Q) from=$&t_gate to=$&t_open
      meas tran t_d_fall when v({$x}.probe_D)=$vh fall=$&j
      let t_from = t_d_fall - 5n
      meas tran t_gate_end when v({$x}.probe_GATE_N)=$vh rise=1 td=$&t_from
      meas tran t_assert when v({$x}.probe_RESET_B)=$vh fall=$&j
      meas tran t_go_fall when v({$x}.probe_Q)=$vh fall=$&j
      if j < rd_rises
        let next = j + 1
        meas tran t_next when v({$x}.probe_D)=$vh rise=$&next
      else
        let t_next = t_last
      end
      let t_from = t_go_fall + 1n
      meas tran idle max v({$x}.probe_Q) from=$&t_from to=$&t_next
      if j = 1
        let tr_gate = -1
        let tr_d = -1
        let t_from = t_gate - 1n
        meas tran tr_gate trig v({$x}.probe_GATE_N) val=$&vlow rise=1 td=$&t_from targ v({$x}.probe_GATE_N) val=$&vhigh rise=1 td=$&t_from
        meas tran tr_d trig v({$x}.probe_D) val=$&vlow rise=1 td=$&t_from targ v({$x}.probe_D) val=$&vhigh rise=1 td=$&t_from
        let valid = valid * (tr_gate gt 0) * (tr_d gt 0)
        let t_rd_ns = 1e9 * t_d
      end
      let valid = valid * (t_d gt 0) * (t_gate gt 0) * (t_release gt 0) * (t_open gt 0) * (t_go gt 0)
      let valid = valid * (t_recover gt 0) * (early ge 0) * (t_d_fall gt 0) * (t_gate_end gt 0)
      let valid = valid * (t_assert gt 0) * (t_go_fall gt 0) * (t_next gt 0) * (idle ge 0)
      let d_ns = min(d_ns, 1e9 * (t_d - t_gate))
      let removal_ns = min(removal_ns, 1e9 * (t_release - t_gate))
      let recovery_ns = min(recovery_ns, 1e9 * (t_recover - t_release))
      let go_open_ns = min(go_open_ns, 1e9 * (t_go - t_open))
      let assert_ns = max(assert_ns, 1e9 * (t_assert - t_gate_end))
      let go_clear_ns = max(go_clear_ns, 1e9 * (t_go_fall - t_gate_end))
      let go_early = max(go_early, early)
      let go_idle = max(go_idle, idle)
      let j = j + 1
    end
  end
  if valid
    let go_early_mv = 1e3 * go_early
    let go_idle_mv = 1e3 * go_idle
    let tr_gate_ps = 1e12 * tr_gate
    let tr_d_ps = 1e12 * tr_d
    echo "t_rd_ns_$c = $&t_rd_ns"
    echo "rd_rises_$c = $&rd_rises"
    echo "go_rises_$c = $&go_rises"
    echo "goi_rises_$c = $&goi_rises"
    echo "d_after_gate_ns_$c = $&d_ns"
    echo "removal_ns_$c = $&removal_ns"
    echo "recovery_ns_$c = $&recovery_ns"
    echo "go_open_ns_$c = $&go_open_ns"
    echo "go_early_mv_$c = $&go_early_mv"
    echo "assert_ns_$c = $&assert_ns"
    echo "go_clear_ns_$c = $&go_clear_ns"
    echo "go_idle_mv_$c = $&go_idle_mv"
    echo "tr_gate_ps_$c = $&tr_gate_ps"
    echo "tr_d_ps_$c = $&tr_d_ps"
    * kept as variables, as the runs below start plots of their own
    let lead_ns = removal_ns - d_ns
    if $k = 1
      set valid_r = 1
      set removal_r = "$&removal_ns"
      set lead_r = "$&lead_ns"
    else
      set valid_b = 1
      set removal_b = "$&removal_ns"
      set tr_gate_b = "$&tr_gate"
      set tr_d_b = "$&tr_d"
    end
  else
    echo "go_reset: copy $c stopped early or lacks a crossing, no figure of it printed"
  end
end

* STROBES OF THE MARGIN READ AND THE IREF CHECK (routed copy)
* At half supply: KICK's and SEL_HI's rise after EN's, KICK's length, SEL_HI's fall after EN's;
* IREF_OK's fall (the row 3 sample) to LD_OK's rise, LD3's fall to LD_OK's rise, LD_OK's fall to
* EN's fall (the clamps close on that edge), and IREF_OK still at LD_OK's fall and at EN's fall.
if t_last ge (t_end - 1n)
  let t_en = -1
  let t_en_fall = -1
  let t_kick = -1
  let t_kick_fall = -1
  let t_sel = -1
  let t_sel_fall = -1
  let t_ok_fall = -1
  let t_ld3_fall = -1
  let t_ldok = -1
  let t_ldok_fall = -1
  meas tran t_en when v(EN_r)=$vh rise=1
  meas tran t_en_fall when v(EN_r)=$vh fall=1
  meas tran t_kick when v(KICK_r)=$vh rise=1
  meas tran t_kick_fall when v(KICK_r)=$vh fall=1
  meas tran t_sel when v(SEL_HI_r)=$vh rise=1
  meas tran t_sel_fall when v(SEL_HI_r)=$vh fall=1
  meas tran t_ok_fall when v(IREF_OK_r)=$vh fall=1
  meas tran t_ld3_fall when v(LD3_r)=$vh fall=1
  meas tran t_ldok when v(LD_OK_r)=$vh rise=1
  meas tran t_ldok_fall when v(LD_OK_r)=$vh fall=1
  let found = (t_en gt 0) * (t_en_fall gt 0) * (t_kick gt 0) * (t_kick_fall gt 0) * (t_sel gt 0)
  let found = found * (t_sel_fall gt 0) * (t_ok_fall gt 0) * (t_ld3_fall gt 0) * (t_ldok gt 0)
  let found = found * (t_ldok_fall gt 0)
  if found
    let kick_after_en_ps = 1e12 * (t_kick - t_en)
    let kick_ns = 1e9 * (t_kick_fall - t_kick)
    let sel_after_en_ps = 1e12 * (t_sel - t_en)
    let sel_fall_after_en_ps = 1e12 * (t_sel_fall - t_en_fall)
    let d_ok_before_ld_ok_ns = 1e9 * (t_ldok - t_ok_fall)
    let ld_ok_after_ld3_ns = 1e9 * (t_ldok - t_ld3_fall)
    let en_after_ld_ok_ns = 1e9 * (t_en_fall - t_ldok_fall)
    meas tran ok_at_ldok_fall find v(IREF_OK_r) at=$&t_ldok_fall
    meas tran ok_at_en_fall find v(IREF_OK_r) at=$&t_en_fall
    let d_ok_held_mv = 1e3 * max(ok_at_ldok_fall, ok_at_en_fall)
    echo "kick_after_en_ps = $&kick_after_en_ps"
    echo "kick_ns = $&kick_ns"
    echo "sel_after_en_ps = $&sel_after_en_ps"
    echo "sel_fall_after_en_ps = $&sel_fall_after_en_ps"
    echo "d_ok_before_ld_ok_ns = $&d_ok_before_ld_ok_ns"
    echo "ld_ok_after_ld3_ns = $&ld_ok_after_ld3_ns"
    echo "en_after_ld_ok_ns = $&en_after_ld_ok_ns"
    echo "d_ok_held_mv = $&d_ok_held_mv"
  else
    echo "go_reset: a strobe of the IREF check lacks a crossing, no figure of them printed"
  end
end

* LEAST SAFE SKEW OF THE LONE LATCH
* Bisection on the skew of RESET_B after GATE_N, both at half supply, between -0.5 and 0.5 ns, in
* ten steps (1 ps). least_skew: the least skew at which GO stays under half supply while the gate
* stays closed; quiet_skew: under a tenth of it. A search that never saw both a failing and a
* passing skew prints nothing. The ramps take 1.25 times the routed copy's 10-90% slews from 0 to
* 100%. Case b: D rises with RESET_B; case r: D leads it by the routed core's lead.
if $valid_r = 1
  if $valid_b = 1
    alterparam search = 1
    let ramp = 1.25 * $tr_gate_b
    alterparam tr_gate = $&ramp
    let ramp = 1.25 * $tr_d_b
    alterparam tr_data = $&ramp
    foreach k 1 2
      if $k = 1
        set c = r
        let lead = 1e-9 * $lead_r
        alterparam lead = $&lead
      else
        set c = b
        alterparam lead = 0
      end
      foreach limit $vh $vq
        set low = -0.5
        set high = 0.5
        set failed = 0
        set passed = 0
        repeat 10
          let mid = ($low + $high) / 2
          let skew = 1e-9 * mid
          set mid = "$&mid"
          alterparam skew = $&skew
          reset
          tran 1p 3n 0 10p
          let peak = 2 * $vh
          meas tran peak max v(go_lone) from=0 to=3n
          if peak > $limit
            set low = $mid
            set failed = 1
          else
            set high = $mid
            set passed = 1
          end
        end
        if $limit = $vh
          set least = $high
          set least_failed = $failed
          set least_passed = $passed
        end
      end
      let bracketed = $least_failed * $least_passed * $failed * $passed
      if bracketed
        set quiet = $high
        let least = $least
        let quiet = $quiet
        if $k = 1
          let margin = $removal_r - least
          let quiet_margin = $removal_r - quiet
        else
          let margin = $removal_b - least
          let quiet_margin = $removal_b - quiet
        end
        echo "least_skew_ns_$c = $&least"
        echo "quiet_skew_ns_$c = $&quiet"
        echo "removal_margin_ns_$c = $&margin"
        echo "quiet_margin_ns_$c = $&quiet_margin"
      else
        echo "go_reset: the lone latch's search $c was not bracketed in -0.5 to 0.5 ns, no figure"
      end
    end
  end
end
.endc
.end
