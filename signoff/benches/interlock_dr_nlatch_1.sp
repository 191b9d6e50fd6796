* dr_nlatch_1 interlock: the evaluated X node is driven to VGND and held there to the end of a long evaluation
* CLK is low for 1 ns and high for 20 ns. The inputs follow a P-form driver: both rails rise at the falling
* edge (spacer 1/1), one rail falls 300 ps later, and both hold through the evaluation. Values 1 1 0 0 1.

vpwr vpwr 0 {vdd}
vclk clk 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 2n 0 2.05n {vdd}
+ 22.05n {vdd} 22.1n 0 23.05n 0 23.1n {vdd}
+ 43.1n {vdd} 43.15n 0 44.1n 0 44.15n {vdd}
+ 64.15n {vdd} 64.2n 0 65.15n 0 65.2n {vdd}
+ 85.2n {vdd} 85.25n 0 86.2n 0 86.25n {vdd} 110n {vdd})
* D_T falls for a 0, D_F falls for a 1
vdt dt 0 pwl(0 {vdd} 1.35n {vdd} 1.4n {vdd} 22.1n {vdd} 22.45n {vdd} 43.15n {vdd}
+ 43.5n {vdd} 43.55n 0 64.2n 0 64.25n {vdd} 64.55n {vdd} 64.6n 0 85.25n 0 85.3n {vdd} 110n {vdd})
vdf df 0 pwl(0 {vdd} 1.35n {vdd} 1.4n 0 22.1n 0 22.15n {vdd} 22.45n {vdd} 22.5n 0 43.15n 0
+ 43.2n {vdd} 64.2n {vdd} 85.25n {vdd} 85.6n {vdd} 85.65n 0 110n 0)
xdut dt df clk qt qf vpwr 0 dr_nlatch_1
cqt qt 0 2f
cqf qf 0 2f

.tran 5p 106.37n 0 20p

* levels at the end of each evaluation, just before the falling edge
.meas tran xt1 find v(xdut.x_t) at=21.9n
.meas tran xf1 find v(xdut.x_f) at=21.9n
.meas tran xt2 find v(xdut.x_t) at=42.9n
.meas tran xf2 find v(xdut.x_f) at=42.9n
.meas tran xt3 find v(xdut.x_t) at=63.9n
.meas tran xf3 find v(xdut.x_f) at=63.9n
.meas tran xt4 find v(xdut.x_t) at=84.9n
.meas tran xf4 find v(xdut.x_f) at=84.9n
.meas tran xt5 find v(xdut.x_t) at=105.9n
.meas tran xf5 find v(xdut.x_f) at=105.9n
.meas tran qt1 find v(qt) at=21.9n
.meas tran qf1 find v(qf) at=21.9n
.meas tran qt3 find v(qt) at=63.9n
.meas tran qf3 find v(qf) at=63.9n
.meas tran qt5 find v(qt) at=105.9n
.meas tran qf5 find v(qf) at=105.9n

* the evaluated node is X_T for a 1 (cycles 1, 2 and 5) and X_F for a 0 (cycles 3 and 4)
.meas tran evaluated_swing_pct param='100 * (vdd - max(max(max(xt1, xt2), max(xf3, xf4)), xt5)) / vdd'
.meas tran idle_level_pct param='100 * min(min(min(xf1, xf2), min(xt3, xt4)), xf5) / vdd'
.meas tran wrong_outputs param='(qt1 < vdd / 2 ? 1 : 0) + (qf1 > vdd / 2 ? 1 : 0) + (qt3 > vdd / 2 ? 1 : 0)
+ + (qf3 < vdd / 2 ? 1 : 0) + (qt5 < vdd / 2 ? 1 : 0) + (qf5 > vdd / 2 ? 1 : 0)'
.end
