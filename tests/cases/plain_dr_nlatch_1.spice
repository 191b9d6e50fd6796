* Test case, never shipped: dr_nlatch_1 without interlock, the plain TSPC2 N-form latch on both rails
* The balance study runs it through `etsdr balance --netlist` to compare the interlock with the circuit of
* "A 230-MHz Half-Bit Level Pipelined Multiplier Using True Single-Phase Clocking" (sections II and III).
* Devices that have a counterpart in the shipped dr_nlatch_1 keep its sizes. There are no keepers and no
* EN devices, so the clocked foot goes straight to VGND. As in lib/cdl, no junction areas are given.

.SUBCKT dr_nlatch_1 D_T D_F CLK Q_T Q_F VPWR VGND

* rail T: precharge, network and clocked foot
XMpre_T X_T CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMnet_T X_T D_T tail_T VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMfoot_T tail_T CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* rail T: output stage with its own clocked nfet
XMup_T Q_T X_T VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMdown_T Q_T X_T stack_T VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMclk_T stack_T CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* rail F: precharge, network and clocked foot
XMpre_F X_F CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMnet_F X_F D_F tail_F VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMfoot_F tail_F CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* rail F: output stage with its own clocked nfet
XMup_F Q_F X_F VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMdown_F Q_F X_F stack_F VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMclk_F stack_F CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ENDS dr_nlatch_1
