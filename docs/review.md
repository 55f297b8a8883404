# Review table

Each finding of the design reviews (recorded in `doc/design_review.rst`) is listed with the test or
run that shows it fixed and the state of that evidence. "Open" says what will show it.

| id | what shows it | state |
|---|---|---|
| R1 | `logic` bench: PD rising in every phase with CLK stopped, short PD pulses, power-up with PD = 1 and no CLK; transistor run with PD in row 1 at ff_hot, CLK stopped 5 us, then a full re-read | open: the `logic` bench is not built. In the sequencer PD resets the core at once and cuts its supply, so every release reads again; a scratch transistor run at tt with PD inside the LD1 window held rows 0 and 1 and re-read the whole word after release |
| R2 | `read`: pattern with rows all different, then its complement, so row 3 is read all intact and then all blown, with a power-down between the reads | R2_STATE |
| R3 | flip-flop count of the synthesised sequencer (`build/logic/cells.txt`) | shown: 15 flip-flops, one latch and one clock gate with the settle count of 7 cycles |
| R4 | `sense`: header, bias, full array, eight columns on shared RDN and GO at every corner; rows all blown, all intact and mixed | R4_STATE |
| R5 | `read` at ff_hot prints the power-down current split by part; `leak` holds one shadow bit at 0 and 1 and measures the sequencer | R5_STATE |
| R6 | `sense` from EN = 0: least V(IREF), VBP settling time, differential at row 0's firing instant | R6_STATE |
| R7 | `comp` with the macro's 10 ns GO: energy before and after the decision | R7_STATE |
| R8 | `read` at tt splits the energy by line with zero-volt probes on each supply branch | R8_STATE |
| R9 | `sense` at 0.8 and 1.2 times IREF; transistor run with IREF 1 us late | R9_STATE |
| S1 | `read` checks READY 10 ns after PD rises between its two reads (`stale_ready`, row `ready_clears_in_powerdown`); a second wake-up in the `logic` bench | S1_STATE |
