# Review table

Each finding of the design reviews (recorded in `doc/design_review.rst`) is listed with the test or
run that shows it fixed and the state of that evidence. "Open" says what will show it.

| id | what shows it | state |
|---|---|---|
| R1 | `logic` bench: PD rising in every phase with CLK stopped, short PD pulses, power-up with PD = 1 and no CLK; transistor run with PD in row 1 at ff_hot, CLK stopped 5 us, then a full re-read | open: the `logic` bench is not built. In the sequencer PD resets the core at once and cuts its supply, so every release reads again; a scratch transistor run at tt with PD inside the LD1 window held rows 0 and 1 and re-read the whole word after release |
| R2 | `read`: pattern with rows all different, then its complement, so row 3 is read all intact and then all blown, with a power-down between the reads | shown at tt: 0 bits wrong, row 3 read 0x00 and then 0xFF; open at ss_cold and ff_hot, whose read runs stop with 'timestep too small' |
| R3 | flip-flop count of the synthesised sequencer (`build/logic/cells.txt`) | shown: 15 flip-flops, one latch and one clock gate with the settle count of 7 cycles |
| R4 | `sense`: header, bias, full array, eight columns on shared RDN and GO at every corner; rows all blown, all intact and mixed | shown at all five corners: VDDG droop 9.9 to 16.0 mV, least differential 51.3 mV (ss_cold) |
| R5 | `read` at ff_hot prints the power-down current split by part; `leak` holds one shadow bit at 0 and 1 and measures the sequencer | partly shown: `leak` at ff_hot gives 0.04 and 0.05 nA for a shadow bit holding 0 and 1 and 1.65 nA for the sequencer behind its hv switch; `read` at tt gives 1.84 nA split by part; `read` at ff_hot is open (the run stops with 'timestep too small') |
| R6 | `sense` from EN = 0: least V(IREF), VBP settling time, differential at row 0's firing instant | shown at ss_cold: least V(IREF) 0.365 V, VBP within 0.5% 59.6 ns after EN (65.1 ns with IREF 20% low), so the settle count is 7 cycles |
| R7 | `comp` with the macro's 10 ns GO: energy before and after the decision | shown at tt: 121 fJ per decision, 73.7 fJ before the latch decides and 6.3 fJ after it |
| R8 | `read` at tt splits the energy by line with zero-volt probes on each supply branch | shown at tt: 72.8 pJ, of which read currents 39.8, bias 7.3, gated domain 6.2, comparators 3.9, logic and drivers 15.6. The read-current line is over its 23 pJ budget because the clamp replicas run while EN is high |
| R9 | `sense` at 0.8 and 1.2 times IREF; transistor run with IREF 1 us late | partly shown: `sense` at tt with IREF 0.8x and 1.2x gave 51.2 and 72.8 mV (recorded runs with `--at iref_scale`); the run with IREF 1 us late is open |
| S1 | `read` checks READY 10 ns after PD rises between its two reads (`stale_ready`, row `ready_clears_in_powerdown`); a second wake-up in the `logic` bench | shown at tt (`stale_ready` = 0); open at the other corners and in the `logic` bench, which is not built |
