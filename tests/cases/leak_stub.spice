* Power-down stand-ins. A shadow bit clears on CLR, loads D on LD, shows q_level times what it
* holds, and draws leak_zero or leak_one from VDD by its state. The logic draws i_logic_pd from VDD
* with PD high and i_logic_on with PD low; its switched supply settles to vddl_on with PD low and
* vddl_off with PD high (5 ns), and HDR_N sits at hdr_level times VDD in power-down. An hv and2 of
* the shell draws leak_and2 from VDD and drives A and B.

* PARAMETERS
.param leak_zero=3n leak_one=7n q_level=0.9
.param i_logic_pd=40n i_logic_on=20u vddl_on=1.15 vddl_off=0.02 hdr_level=0.98 leak_and2=0.5n

.subckt logic_and2 VDD VSS A B X
Bx X VSS V = V(A) > 0.5*V(VDD) && V(B) > 0.5*V(VDD) ? V(VDD) : 0
Bleak VDD VSS I = {leak_and2}
.ends logic_and2

.subckt shadow_bit VDD VSS D LD CLR Q
Bwrite hold VSS I = V(CLR) > 0.5*V(VDD) ? 0.01*V(hold) : (V(LD) > 0.5*V(VDD) ? 0.01*(V(hold) - V(D)) : 0)
Chold hold VSS 10f
Rkeep hold VSS 1T
Bq Q VSS V = V(hold) > 0.5*V(VDD) ? {q_level}*V(VDD) : 0
Bleak VDD VSS I = V(hold) > 0.5*V(VDD) ? {leak_one} : {leak_zero}
.ends shadow_bit

.subckt edesense_logic VDD VSS CLK RST_N PD MR0 MR1 IOK QR0 QR1 QR2 QR3 QR4 QR5 QR6 QR7 READY
+ IREF_OK D0 D1 D2 D3 D4 D5 D6 D7 LD0 LD1 LD2 LD3 CLR HDR_N EN KICK WLI0 WLI1 WLI2 WLI3 RDI GOI
+ SELI_LO SELI_HI
Bdown down VSS V = 0.5*(1 + tanh((V(PD) - 0.6)/0.02))
Bsupply vddl_target VSS V = {vddl_off}*V(down) + {vddl_on}*(1 - V(down))
Rsupply vddl_target vddl 1k
Csupply vddl VSS 5p
Bcurrent VDD VSS I = {i_logic_pd}*V(down) + {i_logic_on}*(1 - V(down))
Bheader HDR_N VSS V = {hdr_level}*V(VDD)*V(down)
Rready READY VSS 1Meg
Rclr CLR VSS 1Meg
Ren EN VSS 1Meg
.ends edesense_logic
