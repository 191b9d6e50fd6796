* dr_nlatch_1
* Written by etsdr 0.1.0 (etsdr build) from the cell's device list.

.SUBCKT dr_nlatch_1 D_T D_F CLK Q_T Q_F VPWR VGND
XMpre_T X_T CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMfoot_T tail_T CLK mid_T VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMen_T mid_T EN VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMhold_T mid_T h_T VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMhinvp_T h_T X_T VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMhinvn_T h_T X_T VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMup_T Q_T X_T VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMdown_T Q_T X_T stack_T VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMclk_T stack_T CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMkeepx_T keep_T h_T VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMkeepe_T X_T EN keep_T VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMkeepn_T Q_T Q_F VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMnorn_T EN Q_T VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMnorpa_T nor_T Q_F VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMnorpb_T EN Q_T nor_T VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMpre_F X_F CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMfoot_F tail_F CLK mid_F VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMen_F mid_F EN VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMhold_F mid_F h_F VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMhinvp_F h_F X_F VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMhinvn_F h_F X_F VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMup_F Q_F X_F VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMdown_F Q_F X_F stack_F VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMclk_F stack_F CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMkeepx_F keep_F h_F VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMkeepe_F X_F EN keep_F VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMkeepn_F Q_F Q_T VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMnorn_F EN Q_F VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMnorpa_F nor_F Q_T VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMnorpb_F EN Q_F nor_F VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMnet_T X_T D_T tail_T VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMnet_F X_F D_F tail_F VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS dr_nlatch_1
