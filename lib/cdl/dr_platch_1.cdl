* dr_platch_1
* Written by etsdr 0.1.0 (etsdr build) from the cell's device list.

.SUBCKT dr_platch_1 D_T D_F CLK Q_T Q_F VPWR VGND
XMdis_T Z_T CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMfoot_T tail_T CLK mid_T VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMen_T mid_T ENB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMhold_T mid_T h_T VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMhinvp_T h_T Z_T VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMhinvn_T h_T Z_T VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMdown_T Q_T Z_T VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMup_T Q_T Z_T stack_T VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMclk_T stack_T CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMkeepz_T keep_T h_T VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMkeepe_T Z_T ENB keep_T VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMkeepp_T Q_T Q_F VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMnandp_T ENB Q_T VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMnandna_T ENB Q_T nand_T VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMnandnb_T nand_T Q_F VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMdis_F Z_F CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMfoot_F tail_F CLK mid_F VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMen_F mid_F ENB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMhold_F mid_F h_F VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMhinvp_F h_F Z_F VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMhinvn_F h_F Z_F VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMdown_F Q_F Z_F VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMup_F Q_F Z_F stack_F VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMclk_F stack_F CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMkeepz_F keep_F h_F VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMkeepe_F Z_F ENB keep_F VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMkeepp_F Q_F Q_T VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMnandp_F ENB Q_F VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMnandna_F ENB Q_F nand_F VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMnandnb_F nand_F Q_T VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMnet_T Z_T D_T tail_T VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMnet_F Z_F D_F tail_F VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ENDS dr_platch_1
