# dr_platch_1
# Written by etsdr 0.1.0 (etsdr build) from the drawn layout.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dr_platch_1
  CLASS CORE ;
  FOREIGN dr_platch_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.900 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN D_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.405 1.275 2.655 1.445 ;
      LAYER met1 ;
        RECT 1.450 1.230 1.770 1.490 ;
    END
  END D_T
  PIN D_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.245 3.995 5.495 4.165 ;
      LAYER met1 ;
        RECT 5.130 3.950 5.450 4.210 ;
    END
  END D_F
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 2.805 0.845 3.135 0.935 ;
        RECT 2.805 0.935 4.095 1.015 ;
        RECT 2.815 1.015 4.095 1.105 ;
        RECT 2.805 4.335 4.085 4.425 ;
        RECT 2.805 4.425 4.095 4.505 ;
        RECT 3.765 4.505 4.095 4.595 ;
      LAYER met1 ;
        RECT 2.830 0.890 3.150 1.150 ;
        RECT 3.750 4.290 4.070 4.550 ;
    END
  END CLK
  PIN Q_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.845 0.255 4.255 0.610 ;
        RECT 3.845 0.610 4.015 0.765 ;
        RECT 5.285 1.470 5.455 1.800 ;
        RECT 4.565 1.955 4.735 2.465 ;
        RECT 2.645 1.615 2.815 3.655 ;
        RECT 1.925 3.655 2.815 3.825 ;
        RECT 1.925 3.825 2.095 4.335 ;
        RECT 1.405 4.335 2.175 4.505 ;
      LAYER met1 ;
        RECT 3.785 0.565 4.075 0.610 ;
        RECT 3.785 0.610 5.920 0.750 ;
        RECT 3.785 0.750 4.075 0.795 ;
        RECT 5.780 0.750 5.920 0.950 ;
        RECT 5.780 0.950 6.400 1.090 ;
        RECT 2.585 1.585 2.875 1.630 ;
        RECT 5.225 1.585 5.515 1.630 ;
        RECT 6.260 1.090 6.400 1.630 ;
        RECT 5.225 1.630 6.400 1.770 ;
        RECT 2.585 1.630 4.720 1.770 ;
        RECT 2.585 1.770 2.875 1.815 ;
        RECT 5.225 1.770 5.515 1.815 ;
        RECT 4.580 1.770 4.720 1.925 ;
        RECT 4.505 1.925 4.795 1.970 ;
        RECT 5.300 1.815 5.440 1.970 ;
        RECT 4.505 1.970 5.440 2.110 ;
        RECT 4.505 2.110 4.795 2.155 ;
        RECT 1.450 4.290 1.770 4.550 ;
    END
  END Q_T
  PIN Q_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.165 2.975 2.335 3.485 ;
        RECT 4.725 0.935 5.495 1.105 ;
        RECT 4.805 1.105 4.975 1.615 ;
        RECT 4.085 1.615 4.975 1.785 ;
        RECT 4.085 1.785 4.255 3.825 ;
        RECT 1.445 3.640 1.615 3.970 ;
        RECT 2.885 4.675 3.055 4.830 ;
        RECT 2.645 4.830 3.055 5.185 ;
      LAYER met1 ;
        RECT 5.130 0.890 5.450 1.150 ;
        RECT 2.105 3.285 2.395 3.330 ;
        RECT 1.460 3.330 2.395 3.470 ;
        RECT 2.105 3.470 2.395 3.515 ;
        RECT 1.460 3.470 1.600 3.625 ;
        RECT 1.385 3.625 1.675 3.670 ;
        RECT 2.180 3.515 2.320 3.670 ;
        RECT 4.025 3.625 4.315 3.670 ;
        RECT 2.180 3.670 4.315 3.810 ;
        RECT 0.500 3.670 1.675 3.810 ;
        RECT 1.385 3.810 1.675 3.855 ;
        RECT 4.025 3.810 4.315 3.855 ;
        RECT 0.500 3.810 0.640 4.350 ;
        RECT 0.500 4.350 1.120 4.490 ;
        RECT 0.980 4.490 1.120 4.690 ;
        RECT 2.825 4.645 3.115 4.690 ;
        RECT 0.980 4.690 3.115 4.830 ;
        RECT 2.825 4.830 3.115 4.875 ;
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
        RECT 2.645 0.085 2.815 0.610 ;
        RECT 4.565 0.085 4.735 0.610 ;
        RECT 0.245 0.255 0.415 0.765 ;
        RECT 1.685 0.255 1.855 0.765 ;
        RECT 3.125 0.255 3.535 0.610 ;
        RECT 3.365 0.610 3.535 0.765 ;
        RECT 0.405 0.935 0.895 1.105 ;
        RECT 1.365 0.935 2.335 1.105 ;
        RECT 4.325 0.855 4.495 1.185 ;
        RECT 0.245 1.275 1.215 1.445 ;
        RECT 3.285 1.275 4.015 1.445 ;
        RECT 0.245 1.955 0.415 2.465 ;
        RECT 3.125 1.955 3.295 2.465 ;
        RECT 5.525 0.255 5.935 0.610 ;
        RECT 5.765 0.610 5.935 2.110 ;
        RECT 5.525 2.110 5.935 2.465 ;
        RECT 1.205 1.830 1.375 2.500 ;
        RECT 2.165 1.615 2.335 2.500 ;
        RECT 0.725 2.110 0.895 2.635 ;
        RECT 0.000 2.635 1.035 2.805 ;
        RECT 5.045 2.110 5.215 2.635 ;
        RECT 4.905 2.635 5.355 2.805 ;
        RECT 1.545 2.635 1.995 2.805 ;
        RECT 1.685 2.805 1.855 3.330 ;
        RECT 5.865 2.635 6.900 2.805 ;
        RECT 6.005 2.805 6.175 3.330 ;
        RECT 3.605 2.975 3.775 3.485 ;
        RECT 6.485 2.975 6.655 3.485 ;
        RECT 3.605 1.830 3.775 2.635 ;
        RECT 2.985 2.635 3.915 2.805 ;
        RECT 3.125 2.805 3.295 3.610 ;
        RECT 5.525 2.940 5.695 3.610 ;
        RECT 4.565 2.940 4.735 3.825 ;
        RECT 2.885 3.995 3.615 4.165 ;
        RECT 5.685 3.995 6.655 4.165 ;
        RECT 4.565 4.335 5.535 4.505 ;
        RECT 6.005 4.335 6.495 4.505 ;
        RECT 2.405 4.255 2.575 4.585 ;
        RECT 0.965 2.975 1.375 3.330 ;
        RECT 0.965 3.330 1.135 4.830 ;
        RECT 0.965 4.830 1.375 5.185 ;
        RECT 3.365 4.675 3.535 4.830 ;
        RECT 3.365 4.830 3.775 5.185 ;
        RECT 5.045 4.675 5.215 5.185 ;
        RECT 6.485 4.675 6.655 5.185 ;
        RECT 2.165 4.830 2.335 5.355 ;
        RECT 4.085 4.830 4.255 5.355 ;
        RECT 6.005 4.830 6.175 5.355 ;
        RECT 0.000 5.355 6.900 5.525 ;
      LAYER met1 ;
        RECT 2.105 0.905 2.395 0.950 ;
        RECT 2.105 0.950 2.560 1.135 ;
        RECT 2.420 1.135 2.560 1.290 ;
        RECT 3.305 1.245 3.595 1.290 ;
        RECT 2.420 1.290 3.595 1.430 ;
        RECT 3.305 1.430 3.595 1.475 ;
        RECT 3.785 1.245 4.075 1.290 ;
        RECT 5.705 1.245 5.995 1.290 ;
        RECT 3.785 1.290 5.995 1.430 ;
        RECT 3.785 1.430 4.075 1.475 ;
        RECT 5.705 1.430 5.995 1.475 ;
        RECT 1.625 0.565 1.915 0.610 ;
        RECT 3.305 0.565 3.595 0.610 ;
        RECT 0.740 0.610 3.595 0.750 ;
        RECT 1.625 0.750 1.915 0.795 ;
        RECT 3.305 0.750 3.595 0.795 ;
        RECT 0.740 0.750 0.880 0.905 ;
        RECT 3.380 0.795 3.520 0.950 ;
        RECT 4.265 0.905 4.555 0.950 ;
        RECT 3.380 0.950 4.555 1.090 ;
        RECT 0.665 0.905 0.955 1.135 ;
        RECT 4.265 1.090 4.555 1.135 ;
        RECT 0.740 1.135 0.880 1.630 ;
        RECT 2.105 1.585 2.395 1.630 ;
        RECT 0.740 1.630 2.395 1.770 ;
        RECT 2.105 1.770 2.395 1.815 ;
        RECT 0.185 0.565 0.475 0.795 ;
        RECT 0.260 0.795 0.400 1.245 ;
        RECT 0.185 1.245 0.475 1.475 ;
        RECT 0.260 1.475 0.400 1.925 ;
        RECT 0.185 1.925 0.475 2.155 ;
        RECT 1.145 1.925 1.435 1.970 ;
        RECT 3.065 1.925 3.355 1.970 ;
        RECT 1.145 1.970 3.355 2.110 ;
        RECT 1.145 2.110 1.435 2.155 ;
        RECT 3.065 2.110 3.355 2.155 ;
        RECT 3.545 3.285 3.835 3.330 ;
        RECT 5.465 3.285 5.755 3.330 ;
        RECT 3.545 3.330 5.755 3.470 ;
        RECT 3.545 3.470 3.835 3.515 ;
        RECT 5.465 3.470 5.755 3.515 ;
        RECT 0.905 3.965 1.195 4.010 ;
        RECT 2.825 3.965 3.115 4.010 ;
        RECT 0.905 4.010 3.115 4.150 ;
        RECT 0.905 4.150 1.195 4.195 ;
        RECT 2.825 4.150 3.115 4.195 ;
        RECT 3.305 3.965 3.595 4.010 ;
        RECT 3.305 4.010 4.480 4.150 ;
        RECT 3.305 4.150 3.595 4.195 ;
        RECT 4.340 4.150 4.480 4.305 ;
        RECT 4.340 4.305 4.795 4.490 ;
        RECT 4.505 4.490 4.795 4.535 ;
        RECT 4.505 3.625 4.795 3.670 ;
        RECT 4.505 3.670 6.160 3.810 ;
        RECT 4.505 3.810 4.795 3.855 ;
        RECT 6.020 3.810 6.160 4.305 ;
        RECT 2.345 4.305 2.635 4.350 ;
        RECT 2.345 4.350 3.520 4.490 ;
        RECT 2.345 4.490 2.635 4.535 ;
        RECT 5.945 4.305 6.235 4.535 ;
        RECT 3.380 4.490 3.520 4.645 ;
        RECT 3.305 4.645 3.595 4.690 ;
        RECT 4.985 4.645 5.275 4.690 ;
        RECT 6.020 4.535 6.160 4.690 ;
        RECT 3.305 4.690 6.160 4.830 ;
        RECT 3.305 4.830 3.595 4.875 ;
        RECT 4.985 4.830 5.275 4.875 ;
        RECT 6.425 3.285 6.715 3.515 ;
        RECT 6.500 3.515 6.640 3.965 ;
        RECT 6.425 3.965 6.715 4.195 ;
        RECT 6.500 4.195 6.640 4.645 ;
        RECT 6.425 4.645 6.715 4.875 ;
  END
END dr_platch_1
END LIBRARY
