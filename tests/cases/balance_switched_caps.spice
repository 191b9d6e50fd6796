* Stand-in for dr_nlatch_1: ideal N-form outputs and two switched capacitors on VPWR
.subckt dr_nlatch_1 D_T D_F CLK Q_T Q_F VPWR VGND
.model sc_switch sw vt=0.5 vh=0.1 ron=1k roff=1e12

* outputs at the spacer from the rising edge of CLK, at the input value 200 ps later, held while CLK is low
rlate CLK late 200k
clate late VGND 1f
bpass pass VGND v = v(CLK, VGND) > 0.95 * {vdd} ? 1 : 0
bdrive_t drive_t VGND v = v(late, VGND) > 0.5 * {vdd} ? v(D_T, VGND) : 0
bdrive_f drive_f VGND v = v(late, VGND) > 0.5 * {vdd} ? v(D_F, VGND) : 0
sout_t drive_t Q_T pass VGND sc_switch
sout_f drive_f Q_F pass VGND sc_switch
chold_t Q_T VGND 10f
chold_f Q_F VGND 10f

* 2 fF charged from VPWR after the rising edge for a 1, emptied into VGND while CLK is low
bon2 on2 VGND v = v(CLK, VGND) > 0.67 * {vdd} && v(D_T, VGND) > 0.5 * {vdd} ? 1 : 0
boff2 off2 VGND v = v(CLK, VGND) < 0.33 * {vdd} ? 1 : 0
scharge2 VPWR c2 on2 VGND sc_switch
sempty2 c2 VGND off2 VGND sc_switch
c2 c2 VGND 2f

* 3 fF charged from VPWR after the falling edge for a 0, emptied into VGND while CLK is high
bon3 on3 VGND v = v(CLK, VGND) < 0.33 * {vdd} && v(Q_F, VGND) > 0.5 * {vdd} ? 1 : 0
boff3 off3 VGND v = v(CLK, VGND) > 0.67 * {vdd} ? 1 : 0
scharge3 VPWR c3 on3 VGND sc_switch
sempty3 c3 VGND off3 VGND sc_switch
c3 c3 VGND 3f
.ends dr_nlatch_1
