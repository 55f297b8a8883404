* Comparator stand-in for the noise bench. fire rises t_amp after GO. The preamplifier is the
* input behind a resistor r_noise, the only noisy element, into transconductors with noiseless
* loads, so its input noise is 4kT*r_noise, white. quiet = 1 makes that resistor noiseless too,
* fire_dead keeps fire low.

* PARAMETERS
.param t_amp=1n r_noise=10k quiet=0 fire_dead=0 gm=1m r_load=10k

.subckt sense_core VDDG VSS INP INM GO Q
* TIMING
Ego go_copy VSS GO VSS 1
Tamplify go_copy VSS go_late VSS Z0=50 TD={t_amp}
Rlate go_late VSS 50
Bfire fire VSS V = (1 - {fire_dead})*min(V(GO), V(go_late))
Rreplica replica VSS 1Meg
Rq Q VSS 1Meg

* PREAMPLIFIER
Rinput INP inner {r_noise} noisy={1 - quiet}
Gout_p out_p VSS inner INM {gm}
Gout_m out_m VSS INM inner {gm}
Rload_p out_p VSS {r_load} noisy=0
Rload_m out_m VSS {r_load} noisy=0
.ends sense_core
