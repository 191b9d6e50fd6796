# dr_nlatch_1
# Written by etsdr 0.1.0 (etsdr build) from the drawn layout.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dr_nlatch_1
  CLASS CORE ;
  FOREIGN dr_nlatch_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.900 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN D_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.245 1.195 6.415 1.275 ;
        RECT 6.245 1.275 6.785 1.445 ;
        RECT 6.245 1.445 6.415 1.525 ;
      LAYER met1 ;
        RECT 6.540 1.200 6.800 1.520 ;
    END
  END D_T
  PIN D_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.485 3.915 0.655 3.995 ;
        RECT 0.115 3.995 0.655 4.165 ;
        RECT 0.485 4.165 0.655 4.245 ;
      LAYER met1 ;
        RECT 0.100 3.920 0.360 4.240 ;
    END
  END D_F
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 2.805 0.845 3.135 0.935 ;
        RECT 1.925 0.935 3.145 1.105 ;
        RECT 1.925 1.105 2.095 1.275 ;
        RECT 1.605 1.275 2.095 1.445 ;
        RECT 5.045 0.935 6.015 1.105 ;
        RECT 5.045 1.105 5.215 1.275 ;
        RECT 4.965 1.275 5.295 1.445 ;
        RECT 1.605 3.995 1.935 4.165 ;
        RECT 1.685 4.165 1.855 4.335 ;
        RECT 0.885 4.335 1.855 4.505 ;
        RECT 4.805 3.995 5.295 4.165 ;
        RECT 4.805 4.165 4.975 4.335 ;
        RECT 3.755 4.335 4.975 4.505 ;
        RECT 3.765 4.505 4.095 4.595 ;
      LAYER met1 ;
        RECT 2.830 0.890 3.150 0.905 ;
        RECT 2.825 0.905 3.150 0.950 ;
        RECT 4.985 0.905 5.275 0.950 ;
        RECT 2.825 0.950 5.275 1.090 ;
        RECT 2.825 1.090 3.150 1.135 ;
        RECT 4.985 1.090 5.275 1.135 ;
        RECT 2.830 1.135 3.150 1.150 ;
        RECT 3.750 4.290 4.070 4.305 ;
        RECT 1.625 4.305 1.915 4.350 ;
        RECT 3.750 4.305 4.075 4.350 ;
        RECT 1.625 4.350 4.075 4.490 ;
        RECT 1.625 4.490 1.915 4.535 ;
        RECT 3.750 4.490 4.075 4.535 ;
        RECT 3.750 4.535 4.070 4.550 ;
    END
  END CLK
  PIN Q_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.205 0.255 2.335 0.425 ;
        RECT 2.165 0.425 2.335 0.610 ;
        RECT 1.205 0.425 1.375 0.935 ;
        RECT 0.405 0.935 1.615 1.105 ;
        RECT 1.925 1.615 2.095 1.830 ;
        RECT 1.925 1.830 2.335 2.125 ;
        RECT 2.165 2.125 2.335 2.500 ;
        RECT 6.005 1.955 6.175 3.485 ;
        RECT 5.935 3.485 6.175 3.640 ;
        RECT 5.765 3.640 6.175 3.655 ;
        RECT 5.635 3.655 6.175 3.825 ;
        RECT 5.765 3.825 5.935 3.970 ;
      LAYER met1 ;
        RECT 1.385 0.905 1.675 1.135 ;
        RECT 1.460 1.135 1.600 1.290 ;
        RECT 1.460 1.290 2.080 1.430 ;
        RECT 1.940 1.430 2.080 1.585 ;
        RECT 1.865 1.585 2.155 1.630 ;
        RECT 1.865 1.630 2.560 1.770 ;
        RECT 1.865 1.770 2.155 1.815 ;
        RECT 2.420 1.770 2.560 1.970 ;
        RECT 5.945 1.925 6.235 1.970 ;
        RECT 2.420 1.970 6.235 2.110 ;
        RECT 5.945 2.110 6.235 2.155 ;
        RECT 5.590 3.610 5.910 3.870 ;
    END
  END Q_T
  PIN Q_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.965 1.470 1.135 1.615 ;
        RECT 0.725 1.615 1.265 1.785 ;
        RECT 0.725 1.785 1.135 1.800 ;
        RECT 0.725 1.800 0.965 1.955 ;
        RECT 0.725 1.955 0.895 3.485 ;
        RECT 4.565 2.940 4.735 3.315 ;
        RECT 4.565 3.315 4.975 3.610 ;
        RECT 4.805 3.610 4.975 3.825 ;
        RECT 5.285 4.335 6.495 4.505 ;
        RECT 4.565 4.830 4.735 5.015 ;
        RECT 5.525 4.505 5.695 5.015 ;
        RECT 4.565 5.015 5.695 5.185 ;
      LAYER met1 ;
        RECT 0.990 1.570 1.310 1.830 ;
        RECT 0.665 3.285 0.955 3.330 ;
        RECT 0.665 3.330 4.480 3.470 ;
        RECT 0.665 3.470 0.955 3.515 ;
        RECT 4.340 3.470 4.480 3.670 ;
        RECT 4.745 3.625 5.035 3.670 ;
        RECT 4.340 3.670 5.035 3.810 ;
        RECT 4.745 3.810 5.035 3.855 ;
        RECT 4.820 3.855 4.960 4.010 ;
        RECT 4.820 4.010 5.440 4.150 ;
        RECT 5.300 4.150 5.440 4.305 ;
        RECT 5.225 4.305 5.515 4.535 ;
    END
  END Q_F
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 6.900 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.900 0.240 ;
        RECT 0.000 5.200 6.900 5.680 ;
    END
  END VGND
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 6.900 0.085 ;
        RECT 0.725 0.085 0.895 0.610 ;
        RECT 3.125 0.085 3.295 0.610 ;
        RECT 4.085 0.085 4.255 0.610 ;
        RECT 0.245 0.255 0.415 0.765 ;
        RECT 3.605 0.255 3.775 0.765 ;
        RECT 5.525 0.255 5.695 0.765 ;
        RECT 6.485 0.255 6.655 0.765 ;
        RECT 3.285 1.275 3.615 1.445 ;
        RECT 4.245 1.275 4.735 1.445 ;
        RECT 0.245 1.275 0.415 2.465 ;
        RECT 2.325 1.275 3.055 1.445 ;
        RECT 2.885 1.445 3.055 1.615 ;
        RECT 2.885 1.615 3.295 1.785 ;
        RECT 3.125 1.785 3.295 2.465 ;
        RECT 4.565 0.255 4.735 0.935 ;
        RECT 3.765 0.935 4.735 1.105 ;
        RECT 3.845 1.105 4.015 1.615 ;
        RECT 3.845 1.615 4.735 1.785 ;
        RECT 4.565 1.785 4.735 2.465 ;
        RECT 1.205 2.110 1.375 2.635 ;
        RECT 1.065 2.635 1.995 2.805 ;
        RECT 2.645 2.110 2.815 2.635 ;
        RECT 4.085 2.110 4.255 2.635 ;
        RECT 2.505 2.635 4.395 2.805 ;
        RECT 2.645 2.805 2.815 3.330 ;
        RECT 4.085 2.805 4.255 3.330 ;
        RECT 4.905 2.635 5.835 2.805 ;
        RECT 5.525 2.805 5.695 3.330 ;
        RECT 2.165 3.995 2.655 4.165 ;
        RECT 3.285 3.995 3.615 4.165 ;
        RECT 3.605 2.975 3.775 3.655 ;
        RECT 3.605 3.655 4.015 3.825 ;
        RECT 3.845 3.825 4.015 3.995 ;
        RECT 3.845 3.995 4.575 4.165 ;
        RECT 6.485 2.975 6.655 4.165 ;
        RECT 0.245 4.675 0.415 5.185 ;
        RECT 1.205 4.675 1.375 5.185 ;
        RECT 2.165 2.975 2.335 3.655 ;
        RECT 2.165 3.655 3.055 3.825 ;
        RECT 2.885 3.825 3.055 4.335 ;
        RECT 2.165 4.335 3.135 4.505 ;
        RECT 2.165 4.505 2.335 5.185 ;
        RECT 3.125 4.675 3.295 5.185 ;
        RECT 6.485 4.675 6.655 5.185 ;
        RECT 2.645 4.830 2.815 5.355 ;
        RECT 3.605 4.830 3.775 5.355 ;
        RECT 6.005 4.830 6.175 5.355 ;
        RECT 0.000 5.355 6.900 5.525 ;
      LAYER met1 ;
        RECT 3.545 0.565 3.835 0.610 ;
        RECT 5.465 0.565 5.755 0.610 ;
        RECT 3.545 0.610 5.755 0.750 ;
        RECT 3.545 0.750 3.835 0.795 ;
        RECT 5.465 0.750 5.755 0.795 ;
        RECT 0.185 0.565 0.475 0.610 ;
        RECT 0.185 0.610 2.560 0.750 ;
        RECT 0.185 0.750 0.475 0.795 ;
        RECT 0.260 0.795 0.400 1.245 ;
        RECT 2.420 0.750 2.560 1.290 ;
        RECT 3.305 1.245 3.595 1.290 ;
        RECT 2.420 1.290 3.595 1.430 ;
        RECT 0.185 1.245 0.475 1.475 ;
        RECT 3.305 1.430 3.595 1.475 ;
        RECT 6.425 0.565 6.715 0.610 ;
        RECT 6.020 0.610 6.715 0.750 ;
        RECT 6.425 0.750 6.715 0.795 ;
        RECT 4.505 1.245 4.795 1.290 ;
        RECT 6.020 0.750 6.160 1.290 ;
        RECT 4.505 1.290 6.160 1.430 ;
        RECT 4.505 1.430 4.795 1.475 ;
        RECT 2.825 1.585 3.115 1.630 ;
        RECT 4.580 1.475 4.720 1.630 ;
        RECT 2.825 1.630 4.720 1.770 ;
        RECT 2.825 1.770 3.115 1.815 ;
        RECT 3.785 3.625 4.075 3.670 ;
        RECT 2.180 3.670 4.075 3.810 ;
        RECT 3.785 3.810 4.075 3.855 ;
        RECT 2.180 3.810 2.320 3.965 ;
        RECT 2.105 3.965 2.395 4.010 ;
        RECT 0.740 4.010 2.395 4.150 ;
        RECT 2.105 4.150 2.395 4.195 ;
        RECT 0.185 4.645 0.475 4.690 ;
        RECT 0.740 4.150 0.880 4.690 ;
        RECT 0.185 4.690 0.880 4.830 ;
        RECT 0.185 4.830 0.475 4.875 ;
        RECT 1.145 4.645 1.435 4.690 ;
        RECT 3.065 4.645 3.355 4.690 ;
        RECT 1.145 4.690 3.355 4.830 ;
        RECT 1.145 4.830 1.435 4.875 ;
        RECT 3.065 4.830 3.355 4.875 ;
        RECT 3.305 3.965 3.595 4.010 ;
        RECT 3.305 4.010 4.480 4.150 ;
        RECT 3.305 4.150 3.595 4.195 ;
        RECT 6.425 3.965 6.715 4.195 ;
        RECT 6.500 4.195 6.640 4.645 ;
        RECT 4.340 4.150 4.480 4.690 ;
        RECT 6.425 4.645 6.715 4.690 ;
        RECT 4.340 4.690 6.715 4.830 ;
        RECT 6.425 4.830 6.715 4.875 ;
  END
END dr_nlatch_1
END LIBRARY
