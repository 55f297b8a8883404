Edesense comparator noise at mid preamplification
* ngspice has no periodic noise analysis: this is an estimate from .noise of the preamplifier,
* frozen halfway through its integration and weighted by the integration window.
.param vcm=72m

* SUPPLY
Vdd vddg 0 {vdd}

* TIMING COPY
* one GO pulse through a real edge gives t_amp and the preamplifier outputs at mid t_amp
Vgo go_source 0 pulse(0 {vdd} 1n 150p 150p 8n 20n)
Rgo go_source go 200
Vtiming_p timing_p 0 {vcm}
Vtiming_m timing_m 0 {vcm}
Xtiming vddg 0 timing_p timing_m go timing_q sense_core

* FROZEN COPY
* GO held high and the replica held low keep the tail on and the latch in reset; the outputs are
* held at their mid t_amp levels through inductors that are open over the noise band
Vfrozen_go frozen_go 0 {vdd}
Vhold_replica xfrozen.replica 0 0
Vhold_p hold_p 0 0.15
Vhold_m hold_m 0 0.15
Lhold_p hold_p xfrozen.out_p 1e6
Lhold_m hold_m xfrozen.out_m 1e6
* inputs straight from the sources: the bitline resistance is noise of the sense path, not of the core
Vinp frozen_p 0 dc {vcm} ac 1
Vinm frozen_m 0 {vcm}
Xfrozen vddg 0 frozen_p frozen_m frozen_go frozen_q sense_core

.save v(vddg) v(go) v(xtiming.fire) v(xtiming.out_p) v(xtiming.out_m)

.control
* TIMING
* the holding inductors are made small for the transient, which they would otherwise stall
alter lhold_p = 1n
alter lhold_m = 1n
tran 5p 6n
* A search that fails keeps the -1 set here: then the bench prints no figure.
let go_rise = -1
let fire_rise = -1
meas tran go_rise when v(go)=0.5*v(vddg) rise=1
meas tran fire_rise when v(xtiming.fire)=0.5*v(vddg) rise=1
let timed = (go_rise gt 0) and (fire_rise gt go_rise)
if timed
  let tamp = fire_rise - go_rise
  let middle = go_rise + tamp/2
  meas tran out_p_mid find v(xtiming.out_p) at=middle
  meas tran out_m_mid find v(xtiming.out_m) at=middle
  alter vhold_p = out_p_mid
  alter vhold_m = out_m_mid
  alter lhold_p = 1e6
  alter lhold_m = 1e6

  * NOISE
  * flicker noise below 1 MHz is left out: it drifts slower than a whole read and acts as offset
  * ngspice writes no noise spectra under a .save list of nodes
  save all
  noise v(xfrozen.out_m, xfrozen.out_p) vinp dec 40 1meg 200g
  setplot noise1
  let tamp = tran1.tamp
  let x = pi*frequency*tamp
  let window = (sin(x)/x)^2
  let density = inoise_spectrum^2*window
  let total = integ(density)
  let vn_mv = 1000*sqrt(total[length(total)-1])
  let tamp_ns = 1e9*tamp
  * point 80 is 100 MHz, on the white floor
  let white_nv = 1e9*inoise_spectrum[80]
  echo "tamp_ns = $&tamp_ns"
  echo "white_nv = $&white_nv"
  * a silent device model would give a zero density: then no figure is printed and the row fails
  if white_nv > 1
    echo "vn_mv = $&vn_mv"
  end
else
  echo "noise bench: GO or the firing edge was not found in the timing run, no figure printed"
end
.endc
.end
