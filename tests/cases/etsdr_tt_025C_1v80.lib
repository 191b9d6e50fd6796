/* Case for etsdr list: one cell with a CLK pin, written for the test */
library (etsdr_tt_025C_1v80) {
  capacitive_load_unit (1, pf) ;
  cell (dr_nlatch_1) {
    area : 30.0288 ;
    pin (D_T) {
      direction : input ;
      capacitance : 0.0011 ;
    }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 0.0042 ;
    }
  }
}
