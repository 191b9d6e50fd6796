* Test case, never shipped: dr_platch_1 without interlock, the plain TSPC1 P-form latch on both rails
* The balance study runs it through `etsdr balance --netlist` to compare the interlock with the circuit of
* "A 230-MHz Half-Bit Level Pipelined Multiplier Using True Single-Phase Clocking" (sections II and III).
* Devices that have a counterpart in the shipped dr_platch_1 keep its sizes. There are no keepers and no
* ENB devices, so the clocked head goes straight to VPWR. The inputs are used crossed, as in the shipped
* cell. As in lib/cdl, no junction areas are given.

.SUBCKT dr_platch_1 D_T D_F CLK Q_T Q_F VPWR VGND

* rail T: discharge, clocked head and network
XMdis_T Z_T CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMfoot_T tail_T CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMnet_T Z_T D_T tail_T VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15

* rail T: output stage with its own clocked pfet
XMdown_T Q_T Z_T VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMup_T Q_T Z_T stack_T VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMclk_T stack_T CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15

* rail F: discharge, clocked head and network
XMdis_F Z_F CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMfoot_F tail_F CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMnet_F Z_F D_F tail_F VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15

* rail F: output stage with its own clocked pfet
XMdown_F Q_F Z_F VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMup_F Q_F Z_F stack_F VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMclk_F stack_F CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15

.ENDS dr_platch_1
