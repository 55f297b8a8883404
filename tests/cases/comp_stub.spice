* Comparator stand-ins for the energy and delay bench. A core fires t_amp_pos or t_amp_neg after
* GO (by the sign of INP - INM) and falls with GO, latches that sign at once and shows it on Q t_q later. It draws
* i_static from its supply, plus i_one or i_zero (by its decision) for t_pulse from firing, and
* pulls i_kick_pos or i_kick_neg out of INP from GO to firing. q_stuck holds Q high, fire_dead
* keeps the core from firing, q_flip inverts Q.

* PARAMETERS
.param t_amp_pos=1.6n t_amp_neg=1.9n t_q=0.7n t_pulse=2n
.param i_static=1u i_one=80u i_zero=50u i_kick_pos=1u i_kick_neg=2u
.param q_stuck=0 fire_dead=0 q_flip=0

.subckt header VDD VDDG HDR_N VSS
Bvddg VDDG VSS V = V(VDD)*0.5*(1 - tanh((V(HDR_N) - 0.6)/0.02))
.ends header

.subckt sense_core VDDG VSS INP INM GO Q
* FIRING
Ego go_copy VSS GO VSS 1
Tpositive go_copy VSS go_positive VSS Z0=50 TD={t_amp_pos}
Rpositive go_positive VSS 50
Enegative_copy go_copy_n VSS GO VSS 1
Tnegative go_copy_n VSS go_negative VSS Z0=50 TD={t_amp_neg}
Rnegative go_negative VSS 50
Bfire fire VSS V = (1 - {fire_dead})*min(V(GO), V(INP) > V(INM) ? V(go_positive) : V(go_negative))

* DECISION
Bdecide hold VSS I = V(fire) > 0.5*V(VDDG) ? 1*(V(hold) - (V(INP) > V(INM) ? V(VDDG) : 0)) : 0
Chold hold VSS 1p
Rkeep hold VSS 1T
Ehold hold_copy VSS hold VSS 1
Toutput hold_copy VSS hold_late VSS Z0=50 TD={t_q}
Rhold_late hold_late VSS 50
Bq Q VSS V = {q_stuck} ? V(VDDG) : abs({q_flip}*V(VDDG) - V(hold_late))

* SUPPLY AND KICKBACK
Efire fire_copy VSS fire VSS 1
Tpulse fire_copy VSS fire_end VSS Z0=50 TD={t_pulse}
Rfire_end fire_end VSS 50
Rstatic VDDG VSS {1.2/i_static}
Bpulse VDDG VSS I = (V(INP) > V(INM) ? {i_one} : {i_zero})
+ * 0.5*(1 + tanh((V(fire) - 0.5*V(VDDG))/0.02)) * 0.5*(1 - tanh((V(fire_end) - 0.5*V(VDDG))/0.02))
Bkick INP VSS I = (V(INP) > V(INM) ? {i_kick_pos} : {i_kick_neg})
+ * 0.5*(1 + tanh((V(GO) - 0.5*V(VDDG))/0.02)) * 0.5*(1 - tanh((V(fire) - 0.5*V(VDDG))/0.02))
.ends sense_core
