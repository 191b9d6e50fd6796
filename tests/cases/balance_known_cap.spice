* Stand-in for dr_platch_1: ideal P-form outputs and one capacitor charged from VPWR in every cycle
.subckt dr_platch_1 D_T D_F CLK Q_T Q_F VPWR VGND
.model sc_switch sw vt=0.5 vh=0.1 ron=1k roff=1e12

* outputs at the spacer from the falling edge of CLK, at the input value 200 ps later, held while CLK is high
bclock_b clock_b VGND v = {vdd} - v(CLK, VGND)
rlate clock_b late 200k
clate late VGND 1f
bpass pass VGND v = v(CLK, VGND) < 0.05 * {vdd} ? 1 : 0
bdrive_t drive_t VGND v = v(late, VGND) > 0.5 * {vdd} ? v(D_T, VGND) : {vdd}
bdrive_f drive_f VGND v = v(late, VGND) > 0.5 * {vdd} ? v(D_F, VGND) : {vdd}
sout_t drive_t Q_T pass VGND sc_switch
sout_f drive_f Q_F pass VGND sc_switch
chold_t Q_T VGND 10f
chold_f Q_F VGND 10f

* 5 fF charged from VPWR after the falling edge of CLK, emptied into VGND while CLK is high
bon on VGND v = v(CLK, VGND) < 0.33 * {vdd} ? 1 : 0
boff off VGND v = v(CLK, VGND) > 0.67 * {vdd} ? 1 : 0
scharge VPWR c5 on VGND sc_switch
sempty c5 VGND off VGND sc_switch
c5 c5 VGND 5f
.ends dr_platch_1
