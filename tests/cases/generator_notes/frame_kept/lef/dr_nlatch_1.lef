# dr_nlatch_1, cut down to its macro header and one pin
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dr_nlatch_1
  CLASS CORE ;
  FOREIGN dr_nlatch_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.280 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN D_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.510 0.890 6.830 1.150 ;
    END
  END D_T
END dr_nlatch_1
END LIBRARY
