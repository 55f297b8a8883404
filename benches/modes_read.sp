edesense modes on the whole macro: one PD pulse in a read, then the wake-up read

.include $ROOT/cells/efuse_array.spice
.include $ROOT/cells/shadow_reg.spice
.include $ROOT/cells/edesense.spice
.include $ROOT/build/logic/edesense_logic.spice

* t_pd and pd_width place one PD pulse after the first release; the fuses swap to the complement
* in the middle of it, so a row that the wake-up does not read shows as stale.
.param t_reset=50n t_release=200n t_pd=300n pd_width=200n clk_stop=1 t_end=1.2u
.param t_swap={t_pd+pd_width/2}
* mr is the MR[1:0] code held on the pins all run (a screen mode's read of the band-edge pattern
* gives the same word); t_rst and w_rst place one RST_N pulse, by default after the run.
.param mr=0 t_rst=10 w_rst=40n
* the transient's step bound (see STEP CONTROL)
.param step_max=0.3n

* SUPPLIES
* as the read bench: 0.1 ohm of grid, and pin drivers on a supply of their own
Vsupply vsupply 0 {vdd}
Rgrid vsupply VDD 0.1
Vpins vpins 0 {vdd}

* CLOCK
* 50 MHz, gated by the host: on one cycle after release; with clk_stop it stops in the first low
* phase at or after PD rising and restarts in the first low phase a cycle after PD falls.
.param phase_stop={t_pd-5n-20n*floor((t_pd-5n)/20n)}
.param t_stop={phase_stop < 10.3n ? t_pd-phase_stop+10.3n : (phase_stop > 19.5n ? t_pd-phase_stop+30.3n : t_pd)}
.param t_wake={t_pd+pd_width+20n}
.param phase_start={t_wake-5n-20n*floor((t_wake-5n)/20n)}
.param t_start={phase_start < 10.3n ? t_wake-phase_start+10.3n : (phase_start > 19.5n ? t_wake-phase_start+30.3n : t_wake)}
.param t_stop_used={clk_stop > 0.5 ? t_stop : 10}
.param t_start_used={clk_stop > 0.5 ? t_start : 11}
Vclock clock_raw 0 pulse(0 {vdd} 5n 150p 150p 9.85n 20n)
Vclock_enable clock_enable 0 pwl(0 0 {t_release+20n} 0 {t_release+20.1n} {vdd}
+ {t_stop_used} {vdd} {t_stop_used+0.1n} 0 {t_start_used} 0 {t_start_used+0.1n} {vdd})
Xclock_gate clock_gated clock_raw clock_enable vpins 0 sg13g2_and2_1
Xclock_driver CLK clock_gated vpins 0 sg13g2_buf_4

* CONTROL PINS
Vpd pd_raw 0 pwl(0 {vdd} {t_release} {vdd} {t_release+0.2n} 0 {t_pd} 0 {t_pd+0.2n} {vdd}
+ {t_pd+pd_width} {vdd} {t_pd+pd_width+0.2n} 0)
Xpd_driver PD pd_raw vpins 0 sg13g2_buf_2
Vreset reset_raw 0 pwl(0 0 {t_reset} 0 {t_reset+0.2n} {vdd} {t_rst} {vdd} {t_rst+0.2n} 0
+ {t_rst+w_rst} 0 {t_rst+w_rst+0.2n} {vdd})
Xreset_driver RST_N reset_raw vpins 0 sg13g2_buf_2
Vmr0 mr0_raw 0 {vdd*(mr-2*floor(mr/2))}
Vmr1 mr1_raw 0 {vdd*floor(mr/2)}
Xmr0_driver MR0 mr0_raw vpins 0 sg13g2_buf_2
Xmr1_driver MR1 mr1_raw vpins 0 sg13g2_buf_2

* MACRO
Xtop VDD 0 IREF CLK RST_N PD MR0 MR1 READY IREF_OK Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17
+ Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 edesense rf_0_0=8k rf_0_1=1k rf_0_2=8k
+ rf_0_3=1k rf_0_4=1k rf_0_5=8k rf_0_6=1k rf_0_7=8k rf_1_0=1k rf_1_1=1k rf_1_2=8k rf_1_3=8k
+ rf_1_4=8k rf_1_5=8k rf_1_6=1k rf_1_7=1k rf_2_0=8k rf_2_1=1k rf_2_2=1k rf_2_3=8k rf_2_4=1k
+ rf_2_5=1k rf_2_6=8k rf_2_7=8k rf_3_0=1k rf_3_1=1k rf_3_2=1k rf_3_3=1k rf_3_4=1k rf_3_5=1k
+ rf_3_6=1k rf_3_7=1k

* PIN LOADS
Xload_ready ready_in READY vpins 0 sg13g2_inv_1
Xload_iref_ok iref_ok_in IREF_OK vpins 0 sg13g2_inv_1
Xload0 q0_in Q0 vpins 0 sg13g2_inv_1
Xload1 q1_in Q1 vpins 0 sg13g2_inv_1
Xload2 q2_in Q2 vpins 0 sg13g2_inv_1
Xload3 q3_in Q3 vpins 0 sg13g2_inv_1
Xload4 q4_in Q4 vpins 0 sg13g2_inv_1
Xload5 q5_in Q5 vpins 0 sg13g2_inv_1
Xload6 q6_in Q6 vpins 0 sg13g2_inv_1
Xload7 q7_in Q7 vpins 0 sg13g2_inv_1
Xload8 q8_in Q8 vpins 0 sg13g2_inv_1
Xload9 q9_in Q9 vpins 0 sg13g2_inv_1
Xload10 q10_in Q10 vpins 0 sg13g2_inv_1
Xload11 q11_in Q11 vpins 0 sg13g2_inv_1
Xload12 q12_in Q12 vpins 0 sg13g2_inv_1
Xload13 q13_in Q13 vpins 0 sg13g2_inv_1
Xload14 q14_in Q14 vpins 0 sg13g2_inv_1
Xload15 q15_in Q15 vpins 0 sg13g2_inv_1
Xload16 q16_in Q16 vpins 0 sg13g2_inv_1
Xload17 q17_in Q17 vpins 0 sg13g2_inv_1
Xload18 q18_in Q18 vpins 0 sg13g2_inv_1
Xload19 q19_in Q19 vpins 0 sg13g2_inv_1
Xload20 q20_in Q20 vpins 0 sg13g2_inv_1
Xload21 q21_in Q21 vpins 0 sg13g2_inv_1
Xload22 q22_in Q22 vpins 0 sg13g2_inv_1
Xload23 q23_in Q23 vpins 0 sg13g2_inv_1
Xload24 q24_in Q24 vpins 0 sg13g2_inv_1
Xload25 q25_in Q25 vpins 0 sg13g2_inv_1
Xload26 q26_in Q26 vpins 0 sg13g2_inv_1
Xload27 q27_in Q27 vpins 0 sg13g2_inv_1
Xload28 q28_in Q28 vpins 0 sg13g2_inv_1
Xload29 q29_in Q29 vpins 0 sg13g2_inv_1
Xload30 q30_in Q30 vpins 0 sg13g2_inv_1
Xload31 q31_in Q31 vpins 0 sg13g2_inv_1

* REFERENCE CURRENT
* the read bench's 15 uA sink
Biref IREF 0 I = 15u*(1-exp(-max(V(IREF),0)/30m))

* STEP CONTROL
* as the read bench: steps of at most step_max and a truncation tolerance of 4 where the latches
* regenerate; with 2 ns and the default tolerance the screen-mode runs at ff_hot stopped with
* 'timestep too small' (node vdd) 2.7 ns after a GO, and the RST_N case at ff_hot stopped so at
* 0.3 ns too (design notes, margin read and IREF check on the whole macro)
.options method=gear reltol=1e-4 abstol=1e-10 trtol=4 klu
.save V(CLK) V(PD) V(RST_N) V(READY) V(VDD) V(xtop.HDR_N) V(xtop.EN) V(xtop.VDDG) V(xtop.CLR)
+ V(xtop.RDI) V(xtop.GOI) V(xtop.LD0) V(xtop.LD1) V(xtop.LD2) V(xtop.LD3) V(xtop.WLI0) V(xtop.WLI1)
+ V(xtop.WLI2) V(xtop.WLI3) V(xtop.D0) V(xtop.D1) V(xtop.D2) V(xtop.D3) V(xtop.D4) V(xtop.D5)
+ V(xtop.D6) V(xtop.D7) V(xtop.xlogic.reset_n) V(xtop.xlogic.active) V(xtop.xlogic.pd_late_n)
+ V(xtop.xlogic.ready_core) V(xtop.xlogic.vddl) V(IREF_OK) V(xtop.KICK) V(xtop.SEL_LO) V(xtop.SEL_HI)
+ V(Q0) V(Q1) V(Q2) V(Q3) V(Q4) V(Q5) V(Q6) V(Q7) V(Q8) V(Q9) V(Q10) V(Q11) V(Q12) V(Q13) V(Q14)
+ V(Q15) V(Q16) V(Q17) V(Q18) V(Q19) V(Q20) V(Q21) V(Q22) V(Q23) V(Q24) V(Q25) V(Q26) V(Q27)
+ V(Q28) V(Q29) V(Q30) V(Q31)

.csparam t_release={t_release} t_pd={t_pd} pd_width={pd_width} t_end={t_end}
.csparam t_swap={t_swap} vhalf={vdd/2} vdd_value={vdd} t_rst={t_rst} w_rst={w_rst}
.csparam step_max={step_max}

.control
* THE FUSES SWAP TO THE COMPLEMENT WHILE PD = 1
stop when time = $&t_swap
tran 10p $&t_end 0 $&step_max
let row = 0
while row < 4
  let col = 0
  while col < 8
    set row_name = "$&row"
    set col_name = "$&col"
    let ohms = @r.xtop.xarray.xcell_{$row_name}_{$col_name}.rfuse[resistance]
    if ohms > 4.5k
      alter @r.xtop.xarray.xcell_{$row_name}_{$col_name}.rfuse[resistance] = 1k
    else
      alter @r.xtop.xarray.xcell_{$row_name}_{$col_name}.rfuse[resistance] = 8k
    end
    let col = col + 1
  end
  let row = row + 1
end
resume

* COMPLETENESS
* A stopped transient prints where it stopped and the figures of the events it passed.
let t_last = time[length(time)-1]
let complete = t_last ge (t_end - 1n)
let t_last_ns = 1e9 * t_last
echo "t_last_ns = $&t_last_ns"

compose pattern values 1 0 1 0 0 1 0 1 0 0 1 1 1 1 0 0 1 0 0 1 0 0 1 1 0 0 0 0 0 0 0 0

* FIRST READ
let t_ready1 = -1
meas tran t_ready1 when v(READY)=$&vhalf rise=1 td=$&t_release
* the word is read 20 ns after READY, so the run must reach that instant
let first_done = (t_ready1 gt 0) and (t_ready1 lt t_pd) and (t_ready1 + 20n lt t_last)
if first_done
  let wake_first_ns = 1e9 * (t_ready1 - t_release)
  let t_look = t_ready1 + 20n
  let errors_first = 0
  let bit = 0
  while bit < 32
    meas tran q_value find v(Q$&bit) at=$&t_look
    let errors_first = errors_first + ((q_value gt vhalf) ne pattern[bit])
    let bit = bit + 1
  end
  meas tran ok_value find v(IREF_OK) at=$&t_look
  let iref_ok_first = ok_value gt vhalf
  echo "wake_first_ns = $&wake_first_ns"
  echo "errors_first = $&errors_first"
  echo "iref_ok_first = $&iref_ok_first"
end

* PD PULSE
* In power-down (from 10 ns after PD rises to its fall): READY and every strobe low, HDR_N high,
* D low from 15 ns on. The word just before PD falls against the word just before PD rose.
let t_pd_end = t_pd + pd_width
* READY is searched up to 5 ns after PD falls: a run that ends sooner gives no power-down figure
let pd_seen = t_pd_end + 5n lt t_last
if pd_seen
  let t_before = t_pd - 0.5n
  let t_held = t_pd_end - 0.5n
  let bits_changed = 0
  let ones_before = 0
  let bit = 0
  while bit < 32
    meas tran q_before find v(Q$&bit) at=$&t_before
    meas tran q_held find v(Q$&bit) at=$&t_held
    let bits_changed = bits_changed + ((q_before gt vhalf) ne (q_held gt vhalf))
    let ones_before = ones_before + (q_before gt vhalf)
    let bit = bit + 1
  end
  echo "ones_before_pd = $&ones_before"
  echo "bits_changed_in_pd = $&bits_changed"
  let t_late_n = -1
  meas tran t_late_n when v(xtop.xlogic.pd_late_n)=$&vhalf fall=1 td=$&t_pd
  if (t_late_n gt 0) and (t_late_n lt t_pd_end + 5n)
    let pd_late_ns = 1e9 * (t_late_n - t_pd)
    echo "pd_late_ns = $&pd_late_ns"
  end
  let t_active = -1
  meas tran t_active when v(xtop.xlogic.active)=$&vhalf fall=1 td=$&t_pd
  if (t_active gt 0) and (t_active lt t_pd_end + 5n)
    let active_ns = 1e9 * (t_active - t_pd)
    echo "active_ns = $&active_ns"
  end
  let t_from = t_pd + 10n
  if t_from lt t_pd_end
    meas tran ready_pd max v(READY) from=$&t_from to=$&t_pd_end
    meas tran hdr_n_pd min v(xtop.HDR_N) from=$&t_from to=$&t_pd_end
    meas tran en_pd max v(xtop.EN) from=$&t_from to=$&t_pd_end
    meas tran rd_pd max v(xtop.RDI) from=$&t_from to=$&t_pd_end
    meas tran go_pd max v(xtop.GOI) from=$&t_from to=$&t_pd_end
    let strobe_pd = en_pd
    if rd_pd gt strobe_pd
      let strobe_pd = rd_pd
    end
    if go_pd gt strobe_pd
      let strobe_pd = go_pd
    end
    let row = 0
    while row < 4
      meas tran ld_pd max v(xtop.LD$&row) from=$&t_from to=$&t_pd_end
      meas tran wl_pd max v(xtop.WLI$&row) from=$&t_from to=$&t_pd_end
      if ld_pd gt strobe_pd
        let strobe_pd = ld_pd
      end
      if wl_pd gt strobe_pd
        let strobe_pd = wl_pd
      end
      let row = row + 1
    end
    let ready_pd_mv = 1e3 * ready_pd
    let hdr_n_pd_mv = 1e3 * hdr_n_pd
    let strobe_pd_mv = 1e3 * strobe_pd
    echo "ready_pd_mv = $&ready_pd_mv"
    echo "hdr_n_pd_mv = $&hdr_n_pd_mv"
    echo "strobe_pd_mv = $&strobe_pd_mv"
  end
  let t_clamped = t_pd + 15n
  if t_clamped lt t_pd_end
    let d_pd = 0
    let column = 0
    while column < 8
      meas tran d_column max v(xtop.D$&column) from=$&t_clamped to=$&t_pd_end
      if d_column gt d_pd
        let d_pd = d_column
      end
      let column = column + 1
    end
    meas tran vddg_end find v(xtop.VDDG) at=$&t_held
    let d_pd_mv = 1e3 * d_pd
    let vddg_pd_mv = 1e3 * vddg_end
    echo "d_pd_mv = $&d_pd_mv"
    echo "vddg_pd_mv = $&vddg_pd_mv"
  end

* D AFTER LD IN AN ABORT
* For the row whose LD was high when PD rose: LD's fall to the earliest fall of a D that was
* high, both at half the supply.
  let row = 0
  while row < 4
    meas tran ld_at find v(xtop.LD$&row) at=$&t_pd
    if ld_at gt vhalf
      meas tran t_ld_fall when v(xtop.LD$&row)=$&vhalf fall=1 td=$&t_pd
      let t_d_fall = 1
      let column = 0
      while column < 8
        meas tran d_at find v(xtop.D$&column) at=$&t_pd
        if d_at gt vhalf
          meas tran t_column when v(xtop.D$&column)=$&vhalf fall=1 td=$&t_pd
          if t_column lt t_d_fall
            let t_d_fall = t_column
          end
        end
        let column = column + 1
      end
      let abort_row = row
      let ld_fall_ns = 1e9 * (t_ld_fall - t_pd)
      echo "abort_row = $&abort_row"
      echo "ld_fall_ns = $&ld_fall_ns"
      if t_d_fall lt 1
        let d_after_ld_ps = 1e12 * (t_d_fall - t_ld_fall)
        echo "d_after_ld_ps = $&d_after_ld_ps"
      end
    end
    let row = row + 1
  end
end

* WAKE-UP
* The read after PD falls against the complement.
let t_ready2 = -1
if pd_seen
  meas tran t_ready2 when v(READY)=$&vhalf rise=1 td=$&t_pd_end
end
if t_ready2 gt 0
  let t_look = t_ready2 + 20n
  if t_look lt t_last
    let errors_second = 0
    let bit = 0
    while bit < 32
      meas tran q_value find v(Q$&bit) at=$&t_look
      let errors_second = errors_second + ((q_value gt vhalf) ne (1 - pattern[bit]))
      let bit = bit + 1
    end
    let wake_second_ns = 1e9 * (t_ready2 - t_pd_end)
    meas tran ok_value find v(IREF_OK) at=$&t_look
    let iref_ok_second = ok_value gt vhalf
    echo "wake_second_ns = $&wake_second_ns"
    echo "errors_second = $&errors_second"
    echo "iref_ok_second = $&iref_ok_second"
  end
end
if pd_seen and complete and (t_ready2 lt 0)
  echo "second read: READY did not rise after PD fell"
end

* RST_N PULSE
* While RST_N is low the word, IREF_OK and READY clear (looked at 1 ns before RST_N rises); after
* it the macro reads again with PD low, and that word is checked against the fuses then in place.
let t_rst_end = t_rst + w_rst
if t_rst_end + 1n lt t_last
  let t_cleared = t_rst_end - 1n
  let ones_in_reset = 0
  let bit = 0
  while bit < 32
    meas tran q_value find v(Q$&bit) at=$&t_cleared
    let ones_in_reset = ones_in_reset + (q_value gt vhalf)
    let bit = bit + 1
  end
  meas tran ready_value find v(READY) at=$&t_cleared
  meas tran ok_value find v(IREF_OK) at=$&t_cleared
  let ones_in_reset = ones_in_reset + (ready_value gt vhalf) + (ok_value gt vhalf)
  echo "ones_in_reset = $&ones_in_reset"
  let t_ready3 = -1
  meas tran t_ready3 when v(READY)=$&vhalf rise=1 td=$&t_rst_end
  if (t_ready3 gt 0) and (t_ready3 + 20n lt t_last)
    let t_look = t_ready3 + 20n
    let errors_reset = 0
    let bit = 0
    while bit < 32
      meas tran q_value find v(Q$&bit) at=$&t_look
      let want = pattern[bit]
      if t_swap lt t_rst_end
        let want = 1 - pattern[bit]
      end
      let errors_reset = errors_reset + ((q_value gt vhalf) ne want)
      let bit = bit + 1
    end
    meas tran ok_value find v(IREF_OK) at=$&t_look
    let iref_ok_reset = ok_value gt vhalf
    let wake_reset_ns = 1e9 * (t_ready3 - t_rst_end)
    echo "wake_reset_ns = $&wake_reset_ns"
    echo "errors_reset = $&errors_reset"
    echo "iref_ok_reset = $&iref_ok_reset"
  end
end

.endc
.end
