* Comparator stand-in for the offset bench: while GO is high, Q follows INP - INM > vos.
* q_stuck = 0 or 1 holds Q at that level (-1 leaves it free), q_flip inverts Q, q_low shifts
* the low level (a real core's Q low reads a fraction of a mV below zero).

* PARAMETERS
.param vos=0 q_stuck=-1 q_flip=0 q_low=0

.subckt sense_core VDDG VSS INP INM GO Q
Bdecide hold VSS I = V(GO) > 0.5*V(VDDG) ? (V(hold) - (V(INP) - V(INM) > {vos} ? V(VDDG) : 0)) : 0
Chold hold VSS 1p
Rkeep hold VSS 1T
Bq Q VSS V = {q_stuck} >= 0 ? {q_stuck}*V(VDDG) : abs({q_flip}*V(VDDG) - V(hold)) + {q_low}
.ends sense_core
