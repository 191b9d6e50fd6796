* pairs_small, a hand-written netlist in the form that signoff extract writes
.subckt pairs_small D_T D_F CLK X_T X_F VPWR VGND
X0 x_t D_T tail_t VGND sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.0693 ps=0.75 w=0.42 l=0.15
X1 x_f D_F tail_f VGND sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.0693 ps=0.75 w=0.42 l=0.15
M2 tail_t CLK VGND VGND sky130_fd_pr__nfet_01v8 w = 0.42 l = 0.15
X3 tail_f CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42
+ l=0.15
X4 x_t CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X5 x_f CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* X_T 1.5 + 0.5 + 0.2 = 2.2 fF, X_F 0.2 + 1 = 1.2 fF
Cw0 x_t VGND 1.5f
Cw1 X_T VPWR 0.5fF
Cw2 x_t x_f 2e-16
Cw3 X_F VGND 1F

* D_T 0.3 + 0.4 = 0.7 fF, D_F 0.7 fF; the tails carry no wire
Cw4 D_T VGND 300a
Cw5 D_T
+ VPWR 0.0004p
Cw6 D_F VGND 7e-16 $ the other rail
.ends pairs_small
