* Ideal switch models of dr_nlatch_1 and dr_platch_1 for the margins bench tests
* Every switch turns at half the supply. The clock pin is the capacitor cclk alone, the inputs are cin
* alone, and the dynamic nodes carry the labels of the drawn cells. rfoot (rhead) shorts the clocked foot
* (head) of one rail, rkeep is the X (Z) keeper, rclk_low and rclk_high tie CLK to VGND and VPWR, and
* rleak drains both outputs to VGND.

.model margins_on_high sw vt={vdd/2} vh=0.02 ron=1k roff=1e15
.model margins_on_low sw vt={-vdd/2} vh=0.02 ron=1k roff=1e15

.subckt dr_nlatch_1 D_T D_F CLK Q_T Q_F VPWR VGND
+ params: cclk=4f cin=1f cx_t=2f cx_f=2f cq=20f rfoot_t=1e15 rfoot_f=1e15 rkeep_t=20k rkeep_f=20k
+ rclk_low=1e15 rclk_high=1e15 rleak=1e15
cclk CLK VGND {cclk}
rclk_low CLK VGND {rclk_low}
rclk_high CLK VPWR {rclk_high}
cdt D_T VGND {cin}
cdf D_F VGND {cin}

* precharge, clocked foot and network
spre_t x_t VPWR VGND CLK margins_on_low
spre_f x_f VPWR VGND CLK margins_on_low
sfoot_t x_t n_t CLK VGND margins_on_high
sfoot_f x_f n_f CLK VGND margins_on_high
rfoot_t x_t n_t {rfoot_t}
rfoot_f x_f n_f {rfoot_f}
snet_t n_t VGND D_T VGND margins_on_high
snet_f n_f VGND D_F VGND margins_on_high
cx_t x_t VGND {cx_t}
cx_f x_f VGND {cx_f}

* keepers, on while the output of the rail is low
skeep_t x_t k_t VGND Q_T margins_on_low
skeep_f x_f k_f VGND Q_F margins_on_low
rkeep_t k_t VPWR {rkeep_t}
rkeep_f k_f VPWR {rkeep_f}

* output stage
sup_t Q_T VPWR VGND x_t margins_on_low
sup_f Q_F VPWR VGND x_f margins_on_low
sdown_t Q_T s_t x_t VGND margins_on_high
sdown_f Q_F s_f x_f VGND margins_on_high
sclk_t s_t VGND CLK VGND margins_on_high
sclk_f s_f VGND CLK VGND margins_on_high
cq_t Q_T VGND {cq}
cq_f Q_F VGND {cq}
rleak_t Q_T VGND {rleak}
rleak_f Q_F VGND {rleak}
.ends

.subckt dr_platch_1 D_T D_F CLK Q_T Q_F VPWR VGND
+ params: cclk=4f cin=1f cz_t=2f cz_f=2f cq=20f rhead_t=1e15 rhead_f=1e15 rkeep_t=20k rkeep_f=20k
+ rclk_low=1e15 rclk_high=1e15 rleak=1e15
cclk CLK VGND {cclk}
rclk_low CLK VGND {rclk_low}
rclk_high CLK VPWR {rclk_high}
cdt D_T VGND {cin}
cdf D_F VGND {cin}

* discharge, clocked head and network, whose inputs are crossed
sdis_t z_t VGND CLK VGND margins_on_high
sdis_f z_f VGND CLK VGND margins_on_high
shead_t z_t n_t VGND CLK margins_on_low
shead_f z_f n_f VGND CLK margins_on_low
rhead_t z_t n_t {rhead_t}
rhead_f z_f n_f {rhead_f}
snet_t n_t VPWR VGND D_T margins_on_low
snet_f n_f VPWR VGND D_F margins_on_low
cz_t z_t VGND {cz_t}
cz_f z_f VGND {cz_f}

* keepers, on while the output of the rail is high
skeep_t z_t k_t Q_T VGND margins_on_high
skeep_f z_f k_f Q_F VGND margins_on_high
rkeep_t k_t VGND {rkeep_t}
rkeep_f k_f VGND {rkeep_f}

* output stage
sdown_t Q_T VGND z_t VGND margins_on_high
sdown_f Q_F VGND z_f VGND margins_on_high
sup_t Q_T s_t VGND z_t margins_on_low
sup_f Q_F s_f VGND z_f margins_on_low
sclk_t s_t VPWR VGND CLK margins_on_low
sclk_f s_f VPWR VGND CLK margins_on_low
cq_t Q_T VGND {cq}
cq_f Q_F VGND {cq}
rleak_t Q_T VGND {rleak}
rleak_f Q_F VGND {rleak}
.ends
