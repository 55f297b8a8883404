Edesense comparator offset by bisection

.param vin=0
.param vcm=72m

* SUPPLY AND GO
Vdd vddg 0 {vdd}
Vgo go_source 0 pulse(0 {vdd} 2n 150p 150p 9.7n 40n)
Rgo go_source go 200

* INPUTS
* both sides see a bitline-like source: rppd of about 4.2 kohm and 100 fF
Vinm inm_source 0 {vcm}
Vinp inp_source 0 {vcm+vin}
XRinm inm_source inm 0 rppd w=0.5u l=8u
XRinp inp_source inp 0 rppd w=0.5u l=8u
XCinm inm 0 cap_cmim w=8.2u l=8.2u
XCinp inp 0 cap_cmim w=8.2u l=8.2u

* DEVICE UNDER TEST
Xdut vddg 0 inp inm go q sense_core

* NEXT STAGE
* the isolation clamp, open
Xclamp clamp_out q vddg vddg 0 sg13g2_and2_1

.save v(q) v(vddg)
.tran 10p 12n

.control
* BISECTION
* twelve steps over +-40 mV: each step is one GO pulse, and Q read at a fixed time
* A step whose run ended before Q was read voids the search, and so does a search that never saw
* Q high or never saw it low: its offset lies outside the range, or Q does not follow the input.
let low = -40m
let high = 40m
let step = 0
let found = 1
let seen_high = 0
let seen_low = 0
while step < 12
  let middle = (low + high)/2
  alterparam vin = $&middle
  reset
  run
  let q_end = -1
  let supply = -1
  meas tran q_end find v(q) at=11.5n
  meas tran supply find v(vddg) at=11.5n
  * Q low may read a little below zero: only the marker counts as not read
  if (q_end < -0.5) or (supply le 0)
    let found = 0
  end
  if q_end > supply/2
    let high = middle
    let seen_high = 1
  else
    let low = middle
    let seen_low = 1
  end
  let step = step + 1
end
let vos_mv = 1000*(low + high)/2
if found and seen_high and seen_low
  echo "vos_mv = $&vos_mv"
else
  echo "offset search: Q was not read in every step or took one level only, no figure printed"
end
.endc
.end
