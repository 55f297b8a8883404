edesense shadow: each value written over each in the shadow register and the IREF_OK latch

.include $ROOT/cells/shadow_reg.spice
.include $ROOT/build/logic/edesense_logic.spice

* After a clear from RST_N, four words are loaded row by row as the pipelined read loads them: all
* ones, all zeros, 0x5A and 0xA5 in every row, so that every bit is written 1 over 0, 0 over 1 and
* over itself. Row r of word k has cycle 5k + r of period, with LD[r] high for ld_width from its
* start (9 ns: a half cycle of 50 MHz at 45% duty); the fifth cycle strobes the IREF_OK latch with
* 1, 0, 1, 0. D moves to the next word d_after past the fall of LD3, and IREF_OK's D as long past
* its own strobe. Each word is read just before the next one starts.
.param t_reset=20n t0=40n period=20n ld_width=9n d_after=3n edge=0.2n
.param w0=255 w1=0 w2=90 w3=165
.param t_end={t0+20*period+5n}
.func bit(word, weight) {floor(word/weight) - 2*floor(word/(2*weight))}
.param td0={t0+3*period+ld_width+d_after} td1={td0+5*period} td2={td1+5*period}
.param tf0={t0+4*period+ld_width+d_after} tf1={tf0+5*period} tf2={tf1+5*period}

* SUPPLIES
* The register, the shell's gates with the IREF_OK latch, the core's drivers and the pin loads each
* have a source.
Vshadow vdd_shadow 0 {vdd}
Vshell vdd_shell 0 {vdd}
Vcore vdd_core 0 {vdd}
Vpins vdd_pins 0 {vdd}

* STIMULI
* at the inputs of kit buffers that stand for the core's outputs, and at the RST_N pin's driver
Vreset reset_raw 0 pwl(0 0 {t_reset} 0 {t_reset+edge} {vdd})
Xreset_driver RST_N reset_raw vdd_pins 0 sg13g2_buf_2
Vld0 ld_raw0 0 pulse(0 {vdd} {t0} {edge} {edge} {ld_width-edge} {5*period} 4)
Vld1 ld_raw1 0 pulse(0 {vdd} {t0+period} {edge} {edge} {ld_width-edge} {5*period} 4)
Vld2 ld_raw2 0 pulse(0 {vdd} {t0+2*period} {edge} {edge} {ld_width-edge} {5*period} 4)
Vld3 ld_raw3 0 pulse(0 {vdd} {t0+3*period} {edge} {edge} {ld_width-edge} {5*period} 4)
Vld_ok ld_ok_raw 0 pulse(0 {vdd} {t0+4*period} {edge} {edge} {ld_width-edge} {5*period} 4)
Vd0 d_raw0 0 pwl(0 {vdd*bit(w0,1)} {td0} {vdd*bit(w0,1)} {td0+edge} {vdd*bit(w1,1)}
+ {td1} {vdd*bit(w1,1)} {td1+edge} {vdd*bit(w2,1)} {td2} {vdd*bit(w2,1)} {td2+edge} {vdd*bit(w3,1)})
Vd1 d_raw1 0 pwl(0 {vdd*bit(w0,2)} {td0} {vdd*bit(w0,2)} {td0+edge} {vdd*bit(w1,2)}
+ {td1} {vdd*bit(w1,2)} {td1+edge} {vdd*bit(w2,2)} {td2} {vdd*bit(w2,2)} {td2+edge} {vdd*bit(w3,2)})
Vd2 d_raw2 0 pwl(0 {vdd*bit(w0,4)} {td0} {vdd*bit(w0,4)} {td0+edge} {vdd*bit(w1,4)}
+ {td1} {vdd*bit(w1,4)} {td1+edge} {vdd*bit(w2,4)} {td2} {vdd*bit(w2,4)} {td2+edge} {vdd*bit(w3,4)})
Vd3 d_raw3 0 pwl(0 {vdd*bit(w0,8)} {td0} {vdd*bit(w0,8)} {td0+edge} {vdd*bit(w1,8)}
+ {td1} {vdd*bit(w1,8)} {td1+edge} {vdd*bit(w2,8)} {td2} {vdd*bit(w2,8)} {td2+edge} {vdd*bit(w3,8)})
Vd4 d_raw4 0 pwl(0 {vdd*bit(w0,16)} {td0} {vdd*bit(w0,16)} {td0+edge} {vdd*bit(w1,16)}
+ {td1} {vdd*bit(w1,16)} {td1+edge} {vdd*bit(w2,16)} {td2} {vdd*bit(w2,16)} {td2+edge} {vdd*bit(w3,16)})
Vd5 d_raw5 0 pwl(0 {vdd*bit(w0,32)} {td0} {vdd*bit(w0,32)} {td0+edge} {vdd*bit(w1,32)}
+ {td1} {vdd*bit(w1,32)} {td1+edge} {vdd*bit(w2,32)} {td2} {vdd*bit(w2,32)} {td2+edge} {vdd*bit(w3,32)})
Vd6 d_raw6 0 pwl(0 {vdd*bit(w0,64)} {td0} {vdd*bit(w0,64)} {td0+edge} {vdd*bit(w1,64)}
+ {td1} {vdd*bit(w1,64)} {td1+edge} {vdd*bit(w2,64)} {td2} {vdd*bit(w2,64)} {td2+edge} {vdd*bit(w3,64)})
Vd7 d_raw7 0 pwl(0 {vdd*bit(w0,128)} {td0} {vdd*bit(w0,128)} {td0+edge} {vdd*bit(w1,128)}
+ {td1} {vdd*bit(w1,128)} {td1+edge} {vdd*bit(w2,128)} {td2} {vdd*bit(w2,128)} {td2+edge} {vdd*bit(w3,128)})
Vd_ok d_ok_raw 0 pwl(0 {vdd} {tf0} {vdd} {tf0+edge} 0 {tf1} 0 {tf1+edge} {vdd} {tf2} {vdd} {tf2+edge} 0)
Xld_driver0 ld_core0 ld_raw0 vdd_core 0 sg13g2_buf_2
Xld_driver1 ld_core1 ld_raw1 vdd_core 0 sg13g2_buf_2
Xld_driver2 ld_core2 ld_raw2 vdd_core 0 sg13g2_buf_2
Xld_driver3 ld_core3 ld_raw3 vdd_core 0 sg13g2_buf_2
Xld_ok_driver ld_ok_core ld_ok_raw vdd_core 0 sg13g2_buf_2
Xd_driver0 d_core0 d_raw0 vdd_core 0 sg13g2_buf_2
Xd_driver1 d_core1 d_raw1 vdd_core 0 sg13g2_buf_2
Xd_driver2 d_core2 d_raw2 vdd_core 0 sg13g2_buf_2
Xd_driver3 d_core3 d_raw3 vdd_core 0 sg13g2_buf_2
Xd_driver4 d_core4 d_raw4 vdd_core 0 sg13g2_buf_2
Xd_driver5 d_core5 d_raw5 vdd_core 0 sg13g2_buf_2
Xd_driver6 d_core6 d_raw6 vdd_core 0 sg13g2_buf_2
Xd_driver7 d_core7 d_raw7 vdd_core 0 sg13g2_buf_2
Xd_ok_driver d_ok_core d_ok_raw vdd_core 0 sg13g2_buf_2

* OUTPUT GATES OF THE SHELL
* as in the macro, with `active` and pd_late_n high: LD and D through the hv AND, CLR from RST_N
* through the hv inverter, and the IREF_OK latch on CLR beside the word
Xclear vdd_shell 0 RST_N CLR logic_inv
Xld0 vdd_shell 0 ld_core0 vdd_shell LD0 logic_and2
Xld1 vdd_shell 0 ld_core1 vdd_shell LD1 logic_and2
Xld2 vdd_shell 0 ld_core2 vdd_shell LD2 logic_and2
Xld3 vdd_shell 0 ld_core3 vdd_shell LD3 logic_and2
Xd0 vdd_shell 0 d_core0 vdd_shell D0 logic_and2
Xd1 vdd_shell 0 d_core1 vdd_shell D1 logic_and2
Xd2 vdd_shell 0 d_core2 vdd_shell D2 logic_and2
Xd3 vdd_shell 0 d_core3 vdd_shell D3 logic_and2
Xd4 vdd_shell 0 d_core4 vdd_shell D4 logic_and2
Xd5 vdd_shell 0 d_core5 vdd_shell D5 logic_and2
Xd6 vdd_shell 0 d_core6 vdd_shell D6 logic_and2
Xd7 vdd_shell 0 d_core7 vdd_shell D7 logic_and2
Xld_ok vdd_shell 0 ld_ok_core vdd_shell ld_ok logic_and2
Xd_ok vdd_shell 0 d_ok_core vdd_shell d_ok logic_and2
Xiref_ok vdd_shell 0 d_ok ld_ok CLR IREF_OK shadow_bit

* SHADOW REGISTER WITH THE MACRO'S WIRES AND PIN LOADS
Xshadow vdd_shadow 0 D0 D1 D2 D3 D4 D5 D6 D7 LD0 LD1 LD2 LD3 CLR
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25
+ Q26 Q27 Q28 Q29 Q30 Q31 shadow_reg
Cwire_d0 D0 0 20f
Cwire_d1 D1 0 20f
Cwire_d2 D2 0 20f
Cwire_d3 D3 0 20f
Cwire_d4 D4 0 20f
Cwire_d5 D5 0 20f
Cwire_d6 D6 0 20f
Cwire_d7 D7 0 20f
Cwire_ld0 LD0 0 16f
Cwire_ld1 LD1 0 16f
Cwire_ld2 LD2 0 16f
Cwire_ld3 LD3 0 16f
Cwire_clr CLR 0 20f
Xload_iref_ok iref_ok_in IREF_OK vdd_pins 0 sg13g2_inv_1
Xload0 q0_in Q0 vdd_pins 0 sg13g2_inv_1
Xload1 q1_in Q1 vdd_pins 0 sg13g2_inv_1
Xload2 q2_in Q2 vdd_pins 0 sg13g2_inv_1
Xload3 q3_in Q3 vdd_pins 0 sg13g2_inv_1
Xload4 q4_in Q4 vdd_pins 0 sg13g2_inv_1
Xload5 q5_in Q5 vdd_pins 0 sg13g2_inv_1
Xload6 q6_in Q6 vdd_pins 0 sg13g2_inv_1
Xload7 q7_in Q7 vdd_pins 0 sg13g2_inv_1
Xload8 q8_in Q8 vdd_pins 0 sg13g2_inv_1
Xload9 q9_in Q9 vdd_pins 0 sg13g2_inv_1
Xload10 q10_in Q10 vdd_pins 0 sg13g2_inv_1
Xload11 q11_in Q11 vdd_pins 0 sg13g2_inv_1
Xload12 q12_in Q12 vdd_pins 0 sg13g2_inv_1
Xload13 q13_in Q13 vdd_pins 0 sg13g2_inv_1
Xload14 q14_in Q14 vdd_pins 0 sg13g2_inv_1
Xload15 q15_in Q15 vdd_pins 0 sg13g2_inv_1
Xload16 q16_in Q16 vdd_pins 0 sg13g2_inv_1
Xload17 q17_in Q17 vdd_pins 0 sg13g2_inv_1
Xload18 q18_in Q18 vdd_pins 0 sg13g2_inv_1
Xload19 q19_in Q19 vdd_pins 0 sg13g2_inv_1
Xload20 q20_in Q20 vdd_pins 0 sg13g2_inv_1
Xload21 q21_in Q21 vdd_pins 0 sg13g2_inv_1
Xload22 q22_in Q22 vdd_pins 0 sg13g2_inv_1
Xload23 q23_in Q23 vdd_pins 0 sg13g2_inv_1
Xload24 q24_in Q24 vdd_pins 0 sg13g2_inv_1
Xload25 q25_in Q25 vdd_pins 0 sg13g2_inv_1
Xload26 q26_in Q26 vdd_pins 0 sg13g2_inv_1
Xload27 q27_in Q27 vdd_pins 0 sg13g2_inv_1
Xload28 q28_in Q28 vdd_pins 0 sg13g2_inv_1
Xload29 q29_in Q29 vdd_pins 0 sg13g2_inv_1
Xload30 q30_in Q30 vdd_pins 0 sg13g2_inv_1
Xload31 q31_in Q31 vdd_pins 0 sg13g2_inv_1

.options method=gear reltol=1e-4 abstol=1e-10
.save V(RST_N) V(CLR) V(LD0) V(LD3) V(D0) V(ld_ok) V(d_ok) V(IREF_OK)
+ V(Q0) V(Q1) V(Q2) V(Q3) V(Q4) V(Q5) V(Q6) V(Q7) V(Q8) V(Q9) V(Q10) V(Q11) V(Q12) V(Q13) V(Q14)
+ V(Q15) V(Q16) V(Q17) V(Q18) V(Q19) V(Q20) V(Q21) V(Q22) V(Q23) V(Q24) V(Q25) V(Q26) V(Q27)
+ V(Q28) V(Q29) V(Q30) V(Q31)
.csparam vhalf={vdd/2} t0={t0} period={period} t_end={t_end} w0={w0} w1={w1} w2={w2} w3={w3}

.control
tran 10p $&t_end 0 0.1n

* COMPLETENESS
* A transient that stops ('timestep too small') ends before t_end: then no figure is printed.
let t_last = time[length(time)-1]
let complete = t_last ge (t_end - 1p)

* CLEAR, THEN EACH WORD JUST BEFORE THE NEXT STARTS
* Bit 8r + c of word k is bit c of its byte; the IREF_OK latch holds 1, 0, 1, 0. .csparam hands
* integers over with floating-point error, so the bytes are rounded.
let words = vector(4)
let words[0] = floor(w0 + 0.5)
let words[1] = floor(w1 + 0.5)
let words[2] = floor(w2 + 0.5)
let words[3] = floor(w3 + 0.5)
let clear_errors = 0
let wrong_zeros = 0
let wrong_ones = 0
if complete
  let t_clear = t0 - 1n
  let bit = 0
  while bit < 32
    meas tran q_clear find v(Q$&bit) at=$&t_clear
    let clear_errors = clear_errors + (q_clear gt vhalf)
    let bit = bit + 1
  end
  meas tran ok_clear find v(IREF_OK) at=$&t_clear
  let clear_errors = clear_errors + (ok_clear gt vhalf)
  let word = 0
  while word < 4
    let t_read = t0 + (5 * word + 5) * period - 1n
    let bit = 0
    while bit < 32
      let col = bit - 8 * floor(bit / 8)
      let want = floor(words[word] / 2^col) - 2 * floor(words[word] / 2^(col + 1))
      meas tran q_word find v(Q$&bit) at=$&t_read
      let got = q_word gt vhalf
      let wrong_zeros = wrong_zeros + (got and (want eq 0))
      let wrong_ones = wrong_ones + ((got eq 0) and want)
      let bit = bit + 1
    end
    let want = 1 - (word - 2 * floor(word / 2))
    meas tran ok_word find v(IREF_OK) at=$&t_read
    let got = ok_word gt vhalf
    let wrong_zeros = wrong_zeros + (got and (want eq 0))
    let wrong_ones = wrong_ones + ((got eq 0) and want)
    let word = word + 1
  end

  * STROBE AND DATA AT THE PINS
  * LD0's first pulse at half the supply, and D0's move from 1 to 0 after the first word's LD3
  meas tran t_ld_rise when v(LD0)=$&vhalf rise=1
  meas tran t_ld_fall when v(LD0)=$&vhalf fall=1
  meas tran t_ld3_fall when v(LD3)=$&vhalf fall=1
  meas tran t_d_fall when v(D0)=$&vhalf fall=1
  let ld_width_ns = 1e9 * (t_ld_fall - t_ld_rise)
  let d_after_ns = 1e9 * (t_d_fall - t_ld3_fall)
  let write_errors = wrong_zeros + wrong_ones
  echo "write_errors = $&write_errors"
  echo "wrong_zeros = $&wrong_zeros"
  echo "wrong_ones = $&wrong_ones"
  echo "clear_errors = $&clear_errors"
  echo "ld_width_ns = $&ld_width_ns"
  echo "d_after_ns = $&d_after_ns"
else
  let t_last_ns = 1e9 * t_last
  echo "shadow bench: the transient stopped at $&t_last_ns ns, before its end: no figure printed"
end
.endc
.end
