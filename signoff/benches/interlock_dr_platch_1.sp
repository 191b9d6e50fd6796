* dr_platch_1 interlock: the evaluated Z node is driven to VPWR and held there to the end of a long evaluation
* CLK is high for 1 ns and low for 20 ns. The inputs follow an N-form driver: both rails fall at the rising
* edge (spacer 0/0), one rail rises 300 ps later, and both hold through the evaluation. Values 1 1 0 0 1.
* The inputs are used crossed, so Z_F rises for a 1 and Z_T for a 0.

vpwr vpwr 0 {vdd}
vclk clk 0 pwl(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0
+ 22.05n 0 22.1n {vdd} 23.05n {vdd} 23.1n 0
+ 43.1n 0 43.15n {vdd} 44.1n {vdd} 44.15n 0
+ 64.15n 0 64.2n {vdd} 65.15n {vdd} 65.2n 0
+ 85.2n 0 85.25n {vdd} 86.2n {vdd} 86.25n 0 110n 0)
* D_T rises for a 1, D_F rises for a 0
vdt dt 0 pwl(0 0 1.35n 0 1.4n {vdd} 22.1n {vdd} 22.15n 0 22.45n 0 22.5n {vdd} 43.15n {vdd}
+ 43.2n 0 64.2n 0 85.25n 0 85.6n 0 85.65n {vdd} 110n {vdd})
vdf df 0 pwl(0 0 1.35n 0 1.4n 0 22.1n 0 22.45n 0 43.15n 0
+ 43.5n 0 43.55n {vdd} 64.2n {vdd} 64.25n 0 64.55n 0 64.6n {vdd} 85.25n {vdd} 85.3n 0 110n 0)
xdut dt df clk qt qf vpwr 0 dr_platch_1
cqt qt 0 2f
cqf qf 0 2f
.tran 5p 106.37n 0 20p

* levels at the end of each evaluation, just before the rising edge
.meas tran zt1 find v(xdut.z_t) at=21.9n
.meas tran zf1 find v(xdut.z_f) at=21.9n
.meas tran zt2 find v(xdut.z_t) at=42.9n
.meas tran zf2 find v(xdut.z_f) at=42.9n
.meas tran zt3 find v(xdut.z_t) at=63.9n
.meas tran zf3 find v(xdut.z_f) at=63.9n
.meas tran zt4 find v(xdut.z_t) at=84.9n
.meas tran zf4 find v(xdut.z_f) at=84.9n
.meas tran zt5 find v(xdut.z_t) at=105.9n
.meas tran zf5 find v(xdut.z_f) at=105.9n
.meas tran qt1 find v(qt) at=21.9n
.meas tran qf1 find v(qf) at=21.9n
.meas tran qt3 find v(qt) at=63.9n
.meas tran qf3 find v(qf) at=63.9n
.meas tran qt5 find v(qt) at=105.9n
.meas tran qf5 find v(qf) at=105.9n

* the evaluated node is Z_F for a 1 (cycles 1, 2 and 5) and Z_T for a 0 (cycles 3 and 4)
.meas tran evaluated_swing_pct param='100 * min(min(min(zf1, zf2), min(zt3, zt4)), zf5) / vdd'
.meas tran idle_level_pct param='100 * (vdd - max(max(max(zt1, zt2), max(zf3, zf4)), zt5)) / vdd'
.meas tran wrong_outputs param='(qt1 < vdd / 2 ? 1 : 0) + (qf1 > vdd / 2 ? 1 : 0) + (qt3 > vdd / 2 ? 1 : 0)
+ + (qf3 < vdd / 2 ? 1 : 0) + (qt5 < vdd / 2 ? 1 : 0) + (qf5 > vdd / 2 ? 1 : 0)'
.end
