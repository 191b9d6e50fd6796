* Stand-in for a two-input N-form cell with Y = A ^ B: ideal outputs, and 4 fF + 2 fF (A) + 1 fF (B) from VPWR
.subckt dr_xor2_1 A_T A_F B_T B_F CLK Y_T Y_F VPWR VGND
.model sc_switch sw vt=0.5 vh=0.1 ron=1k roff=1e12

* outputs at the spacer from the rising edge of CLK, at A ^ B 200 ps later, held while CLK is low
rlate CLK late 200k
clate late VGND 1f
bpass pass VGND v = v(CLK, VGND) > 0.95 * {vdd} ? 1 : 0
bdrive_t drive_t VGND v = v(late, VGND) > 0.5 * {vdd} && ((v(A_T, VGND) > 0.5 * {vdd}) != (v(B_T, VGND) > 0.5 * {vdd})) ? {vdd} : 0
bdrive_f drive_f VGND v = v(late, VGND) > 0.5 * {vdd} && ((v(A_T, VGND) > 0.5 * {vdd}) == (v(B_T, VGND) > 0.5 * {vdd})) ? {vdd} : 0
sout_t drive_t Y_T pass VGND sc_switch
sout_f drive_f Y_F pass VGND sc_switch
chold_t Y_T VGND 10f
chold_f Y_F VGND 10f

* capacitors charged from VPWR after the rising edge, emptied into VGND while CLK is low
bon4 on4 VGND v = v(CLK, VGND) > 0.67 * {vdd} ? 1 : 0
bon2 on2 VGND v = v(CLK, VGND) > 0.67 * {vdd} && v(A_T, VGND) > 0.5 * {vdd} ? 1 : 0
bon1 on1 VGND v = v(CLK, VGND) > 0.67 * {vdd} && v(B_T, VGND) > 0.5 * {vdd} ? 1 : 0
boff off VGND v = v(CLK, VGND) < 0.33 * {vdd} ? 1 : 0
scharge4 VPWR c4 on4 VGND sc_switch
scharge2 VPWR c2 on2 VGND sc_switch
scharge1 VPWR c1 on1 VGND sc_switch
sempty4 c4 VGND off VGND sc_switch
sempty2 c2 VGND off VGND sc_switch
sempty1 c1 VGND off VGND sc_switch
c4 c4 VGND 4f
c2 c2 VGND 2f
c1 c1 VGND 1f
.ends dr_xor2_1
