# dr_nlatch_1

<!-- Written by etsdr 0.1.0 (etsdr datasheet); regenerate it with `make datasheets`. -->

dr_nlatch_1 is the N-form dual-rail cell dr_nlatch at drive 1, with Q = D on the true rails. It evaluates while CLK is high, so seen from outside it is a flip-flop that takes its inputs at the rising edge of CLK. At that edge both rails of every output return to the spacer 0/0 before one of them switches, in every cycle.

## Pins

| Pin | Direction | Capacitance, tt_025C_1v80 (fF) | Capacitance, ss_100C_1v60 (fF) |
|---|---|---|---|
| D_T | input | 0.628 | 0.634 |
| D_F | input | 0.628 | 0.634 |
| CLK | input, clock | 7.72 | 7.42 |
| Q_T | output, at most 5 fF | | |
| Q_F | output, at most 5 fF | | |
| VPWR, VGND | supply | | |

## Figures

Delays, setup and hold are taken at a CLK transition of 0.1 ns and 2 fF on each output rail.

| Figure | tt_025C_1v80 | ss_100C_1v60 | Made by |
|---|---|---|---|
| Area (um2) | 37.54 |  | LEF |
| CLK to Q_T, rise / fall (ns) | 0.558 / 0.108 | 0.971 / 0.175 | Liberty |
| CLK to Q_F, rise / fall (ns) | 0.560 / 0.108 | 0.973 / 0.174 | Liberty |
| Setup of D_T, rise / fall (ns) | -0.498 / -0.499 | -0.884 / -0.884 | Liberty |
| Hold of D_T, rise / fall (ns) | 0.532 / 0.530 | 0.937 / 0.936 | Liberty |
| Energy per cycle from VPWR (fJ) | 85.5 | 68.2 | etsdr char |
| Leakage (pW) | 53.7 | 54.2 | Liberty |
| CLK pin capacitance (fF) | 7.72 | 7.42 | Liberty |
| sky130_fd_sc_hd__dfxtp_1 CLK capacitance (fF) | 1.794 | 1.657 | the kit's Liberty |
| Clock load, edge to edge (fF) | 7.69 | none (1) | margins_dr_nlatch_1 |
| NED, one latch as load (%) | 2.17 | none (2) | balance_dr_nlatch_1 |
| NSD, one latch as load (%) | 1.06 | none (2) | balance_dr_nlatch_1 |
| NED, max_capacitance as load (%) | 2.05 | none (3) | balance_max_dr_nlatch_1 |
| Droop from power-up, inputs at the spacer (%) | 0.16 | none (1) | margins_dr_nlatch_1 |
| Outputs upset by a 1 fF aggressor | 2 | none (1) | margins_dr_nlatch_1 |
| Wrong outputs, triangular 4 ns clock | 0 | none (1) | margins_dr_nlatch_1 |

The Liberty figures come from `etsdr char` on the netlists that `signoff extract` writes, and the bench figures from `signoff run signoff/etsdr.toml`.

Figures without a value:

1. margins_dr_nlatch_1 at ss_100C_1v60: margins dr_nlatch_1: dr_nlatch_1 at ss_100C_1v60: 6 of 12 outputs are more than 10% of the supply from their rail at the end of the 1 ns evaluation phase (first: Q_F is 1.059 V against 1.6 V at the end of evaluation 1 (D=0)), so the cell is late or wrong and its clock charge is not measured (also measured: clock_cap_ff 7.088, early_droop_pct 0.1447, keeper_upsets 2, keeper_droop_pct 15.96, slow_clock_errors 0)
2. balance_dr_nlatch_1 at ss_100C_1v60: balance dr_nlatch_1: recording of dr_platch_1, cycle 2 (D=0): Q_T is 1.635 V at 6.450 ns, not within 10% of the low rail; the value is wrong or late
3. balance_max_dr_nlatch_1 at ss_100C_1v60: balance_max dr_nlatch_1: recording of dr_platch_1, cycle 2 (D=0): Q_T is 1.635 V at 6.450 ns, not within 10% of the low rail; the value is wrong or late
