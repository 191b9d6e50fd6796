* Ideal switch models of dr_nlatch_1 and dr_platch_1 for the characteriser tests
* Every switch turns at half the supply and conducts with 1 kohm. CLK loads only cclk, each input only
* cin, and each output carries cq, so delays, slews, pin capacitance and charge follow by hand.

.model char_on_high sw vt={vdd/2} vh=0.02 ron=1k roff=1e15
.model char_on_low sw vt={-vdd/2} vh=0.02 ron=1k roff=1e15

.subckt dr_nlatch_1 D_T D_F CLK Q_T Q_F VPWR VGND
cclk CLK VGND 4f
cdt D_T VGND 1f
cdf D_F VGND 1f
spre_t x_t VPWR VGND CLK char_on_low
spre_f x_f VPWR VGND CLK char_on_low
sfoot_t x_t n_t CLK VGND char_on_high
sfoot_f x_f n_f CLK VGND char_on_high
snet_t n_t VGND D_T VGND char_on_high
snet_f n_f VGND D_F VGND char_on_high
cx_t x_t VGND 2f
cx_f x_f VGND 2f
sup_t Q_T VPWR VGND x_t char_on_low
sup_f Q_F VPWR VGND x_f char_on_low
sdown_t Q_T s_t x_t VGND char_on_high
sdown_f Q_F s_f x_f VGND char_on_high
sclk_t s_t VGND CLK VGND char_on_high
sclk_f s_f VGND CLK VGND char_on_high
cq_t Q_T VGND 10f
cq_f Q_F VGND 10f
.ends

.subckt dr_platch_1 D_T D_F CLK Q_T Q_F VPWR VGND
cclk CLK VGND 4f
cdt D_T VGND 1f
cdf D_F VGND 1f
sdis_t z_t VGND CLK VGND char_on_high
sdis_f z_f VGND CLK VGND char_on_high
shead_t z_t n_t VGND CLK char_on_low
shead_f z_f n_f VGND CLK char_on_low
snet_t n_t VPWR VGND D_T char_on_low
snet_f n_f VPWR VGND D_F char_on_low
cz_t z_t VGND 2f
cz_f z_f VGND 2f
sdown_t Q_T VGND z_t VGND char_on_high
sdown_f Q_F VGND z_f VGND char_on_high
sup_t Q_T s_t VGND z_t char_on_low
sup_f Q_F s_f VGND z_f char_on_low
sclk_t s_t VPWR VGND CLK char_on_low
sclk_f s_f VPWR VGND CLK char_on_low
cq_t Q_T VGND 10f
cq_f Q_F VGND 10f
.ends
