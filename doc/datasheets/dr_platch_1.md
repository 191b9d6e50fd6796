# dr_platch_1

<!-- Written by etsdr 0.1.0 (etsdr datasheet); regenerate it with `make datasheets`. -->

dr_platch_1 is the P-form dual-rail cell dr_platch at drive 1, with Q = D on the true rails. It evaluates while CLK is low, so seen from outside it is a flip-flop that takes its inputs at the falling edge of CLK. At that edge both rails of every output return to the spacer 1/1 before one of them switches, in every cycle.

## Pins

| Pin | Direction | Capacitance, tt_025C_1v80 (fF) | Capacitance, ss_100C_1v60 (fF) |
|---|---|---|---|
| D_T | input | 0.815 | 0.825 |
| D_F | input | 0.816 | 0.825 |
| CLK | input, clock | 5.36 | 5.08 |
| Q_T | output, at most 5 fF | | |
| Q_F | output, at most 5 fF | | |
| VPWR, VGND | supply | | |

## Figures

Delays, setup and hold are taken at a CLK transition of 0.1 ns and 2 fF on each output rail.

| Figure | tt_025C_1v80 | ss_100C_1v60 | Made by |
|---|---|---|---|
| Area (um2) | 37.54 |  | LEF |
| CLK to Q_T, rise / fall (ns) | 0.251 / 0.825 | 0.355 / 1.361 | Liberty |
| CLK to Q_F, rise / fall (ns) | 0.252 / 0.825 | 0.357 / 1.359 | Liberty |
| Setup of D_T, rise / fall (ns) | -0.702 / -0.703 | -1.157 / -1.160 | Liberty |
| Hold of D_T, rise / fall (ns) | 0.792 / 0.792 | 1.306 / 1.304 | Liberty |
| Energy per cycle from VPWR (fJ) | 95.7 | 75.9 | etsdr char |
| Leakage (pW) | 49.8 | 55.6 | Liberty |
| CLK pin capacitance (fF) | 5.36 | 5.08 | Liberty |
| sky130_fd_sc_hd__dfxtp_1 CLK capacitance (fF) | 1.794 | 1.657 | the kit's Liberty |
| Clock load, edge to edge (fF) | 5.2 | none (1) | margins_dr_platch_1 |
| NED, one latch as load (%) | 1.75 | none (2) | balance_dr_platch_1 |
| NSD, one latch as load (%) | 0.62 | none (2) | balance_dr_platch_1 |
| NED, max_capacitance as load (%) | none (3) | none (4) | balance_max_dr_platch_1 |
| Droop from power-up, inputs at the spacer (%) | 0.01 | none (1) | margins_dr_platch_1 |
| Outputs upset by a 1 fF aggressor | 2 | none (1) | margins_dr_platch_1 |
| Wrong outputs, triangular 4 ns clock | 0 | none (1) | margins_dr_platch_1 |

The Liberty figures come from `etsdr char` on the netlists that `signoff extract` writes, and the bench figures from `signoff run signoff/etsdr.toml`.

Figures without a value:

1. margins_dr_platch_1 at ss_100C_1v60: margins dr_platch_1: dr_platch_1 at ss_100C_1v60: 3 of 12 outputs are more than 10% of the supply from their rail at the end of the 1 ns evaluation phase (first: Q_T is 1.575 V against 0 V at the end of evaluation 1 (D=0)), so the cell is late or wrong and its clock charge is not measured (also measured: clock_cap_ff 5.33, early_droop_pct 0.01542, keeper_upsets 2, keeper_droop_pct 13.95, slow_clock_errors 2)
2. balance_dr_platch_1 at ss_100C_1v60: balance dr_platch_1: recording of dr_nlatch_1, cycle 2 (D=0): Q_F is 0.960 V at 6.450 ns, not within 10% of the high rail; the value is wrong or late
3. balance_max_dr_platch_1 at tt_025C_1v80: balance_max dr_platch_1: piece 0 cycle 2 (D=0): Q_T is 0.774 V at 7.450 ns, not within 10% of the low rail; the value is wrong or late
4. balance_max_dr_platch_1 at ss_100C_1v60: balance_max dr_platch_1: recording of dr_nlatch_1, cycle 2 (D=0): Q_F is 0.960 V at 6.450 ns, not within 10% of the high rail; the value is wrong or late
