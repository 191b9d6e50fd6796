# dr_nlatch_1
# Written by etsdr 0.1.0 (etsdr build) from the drawn layout.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dr_nlatch_1
  CLASS CORE ;
  FOREIGN dr_nlatch_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN D_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.305 0.780 5.475 1.110 ;
    END
  END D_T
  PIN D_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.305 4.330 5.475 4.660 ;
    END
  END D_F
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 4.825 0.850 4.995 1.180 ;
        RECT 3.385 0.990 3.555 1.320 ;
        RECT 1.945 1.060 2.115 1.390 ;
        RECT 1.945 4.050 2.115 4.380 ;
        RECT 3.385 4.120 3.555 4.450 ;
        RECT 4.825 4.260 4.995 4.590 ;
    END
  END CLK
  PIN Q_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.505 0.780 0.675 0.790 ;
        RECT 1.225 0.280 1.395 0.790 ;
        RECT 0.505 0.790 1.395 0.960 ;
        RECT 0.505 0.960 0.675 1.110 ;
        RECT 1.705 2.110 1.875 2.440 ;
        RECT 0.745 2.120 0.915 3.500 ;
        RECT 0.745 3.500 1.155 3.640 ;
        RECT 0.745 3.640 2.595 3.670 ;
        RECT 0.985 3.670 2.595 3.810 ;
        RECT 2.425 3.810 2.595 4.030 ;
        RECT 0.985 3.810 1.155 4.100 ;
    END
  END Q_T
  PIN Q_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.985 1.340 1.155 1.630 ;
        RECT 2.425 1.410 2.595 1.630 ;
        RECT 0.985 1.630 2.595 1.800 ;
        RECT 2.425 1.800 2.595 3.320 ;
        RECT 1.705 3.000 1.875 3.330 ;
        RECT 0.505 4.330 0.675 4.480 ;
        RECT 0.505 4.480 1.395 4.650 ;
        RECT 0.505 4.650 0.675 4.660 ;
        RECT 1.225 4.650 1.395 5.160 ;
    END
  END Q_F
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.980 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
        RECT 0.000 5.200 5.980 5.680 ;
    END
  END VGND
  OBS
      LAYER li1 ;
        RECT 0.265 0.280 0.435 0.610 ;
        RECT 3.625 0.280 3.795 0.610 ;
        RECT 0.000 -0.085 5.980 0.085 ;
        RECT 0.745 0.085 0.915 0.610 ;
        RECT 2.185 0.085 2.355 0.610 ;
        RECT 4.105 0.085 4.275 0.610 ;
        RECT 4.585 0.280 4.755 0.610 ;
        RECT 5.545 0.280 5.715 0.610 ;
        RECT 2.425 0.780 2.595 1.110 ;
        RECT 3.865 0.780 4.035 0.790 ;
        RECT 3.865 0.790 4.275 0.960 ;
        RECT 3.865 0.960 4.035 1.110 ;
        RECT 1.465 1.130 1.635 1.460 ;
        RECT 4.825 1.410 4.995 1.490 ;
        RECT 4.825 1.490 5.235 1.660 ;
        RECT 4.825 1.660 4.995 1.740 ;
        RECT 2.665 0.280 2.835 0.440 ;
        RECT 2.665 0.440 3.075 0.610 ;
        RECT 2.905 0.610 3.075 1.490 ;
        RECT 4.345 1.410 4.515 1.490 ;
        RECT 2.905 1.490 4.515 1.660 ;
        RECT 4.345 1.660 4.515 1.940 ;
        RECT 0.265 2.110 0.435 2.440 ;
        RECT 3.625 2.110 3.795 2.440 ;
        RECT 5.065 2.110 5.235 2.440 ;
        RECT 0.265 3.000 0.435 3.330 ;
        RECT 1.225 2.110 1.395 2.635 ;
        RECT 1.085 2.635 2.255 2.805 ;
        RECT 1.225 2.805 1.395 3.330 ;
        RECT 3.625 3.000 3.795 3.330 ;
        RECT 3.145 2.110 3.315 2.635 ;
        RECT 4.585 2.110 4.755 2.635 ;
        RECT 2.765 2.635 5.980 2.805 ;
        RECT 3.145 2.805 3.315 3.330 ;
        RECT 4.585 2.805 4.755 3.330 ;
        RECT 5.065 3.000 5.235 3.330 ;
        RECT 4.825 3.700 4.995 3.780 ;
        RECT 4.825 3.780 5.235 3.950 ;
        RECT 4.825 3.950 4.995 4.030 ;
        RECT 1.465 3.980 1.635 4.310 ;
        RECT 2.425 4.330 2.595 4.660 ;
        RECT 3.865 4.330 4.035 4.480 ;
        RECT 3.865 4.480 4.275 4.650 ;
        RECT 3.865 4.650 4.035 4.660 ;
        RECT 0.265 4.830 0.435 5.160 ;
        RECT 4.345 3.500 4.515 3.780 ;
        RECT 2.905 3.780 4.515 3.950 ;
        RECT 4.345 3.950 4.515 4.030 ;
        RECT 2.905 3.950 3.075 4.830 ;
        RECT 2.665 4.830 3.075 5.000 ;
        RECT 2.665 5.000 2.835 5.160 ;
        RECT 3.625 4.830 3.795 5.160 ;
        RECT 4.585 4.830 4.755 5.160 ;
        RECT 5.545 4.830 5.715 5.160 ;
        RECT 0.745 4.830 0.915 5.355 ;
        RECT 2.185 4.830 2.355 5.355 ;
        RECT 4.105 4.830 4.275 5.355 ;
        RECT 0.000 5.355 5.980 5.525 ;
      LAYER met1 ;
        RECT 1.885 1.155 4.980 1.295 ;
        RECT 0.205 0.455 3.060 0.595 ;
        RECT 2.920 0.595 3.060 0.805 ;
        RECT 2.920 0.805 4.335 0.945 ;
        RECT 1.480 1.505 5.460 1.575 ;
        RECT 1.480 1.575 4.020 1.645 ;
        RECT 1.885 4.145 4.980 4.285 ;
        RECT 2.920 4.495 4.335 4.635 ;
        RECT 2.920 4.635 3.060 4.845 ;
        RECT 0.205 4.845 3.060 4.985 ;
        RECT 1.480 3.795 4.020 3.865 ;
        RECT 1.480 3.865 5.460 3.935 ;
        RECT 3.325 4.100 3.615 4.145 ;
        RECT 5.005 3.120 5.295 3.350 ;
        RECT 4.765 4.285 4.980 4.310 ;
        RECT 3.325 4.285 3.615 4.330 ;
        RECT 4.765 4.310 5.055 4.540 ;
        RECT 4.045 4.450 4.335 4.495 ;
        RECT 5.005 3.350 5.220 3.445 ;
        RECT 4.045 4.635 4.335 4.680 ;
        RECT 4.600 3.445 5.220 3.470 ;
        RECT 4.285 3.470 5.220 3.585 ;
        RECT 3.565 4.800 3.855 4.845 ;
        RECT 4.525 4.800 4.815 4.845 ;
        RECT 3.565 4.845 4.815 4.985 ;
        RECT 3.565 4.985 3.855 5.030 ;
        RECT 4.525 4.985 4.815 5.030 ;
        RECT 3.565 3.120 3.855 3.305 ;
        RECT 3.565 3.305 4.020 3.350 ;
        RECT 3.640 3.350 4.020 3.445 ;
        RECT 3.880 3.445 4.020 3.795 ;
        RECT 4.285 3.585 4.740 3.655 ;
        RECT 5.005 3.750 5.295 3.865 ;
        RECT 4.285 3.655 4.575 3.700 ;
        RECT 3.880 3.935 5.460 4.005 ;
        RECT 5.320 4.005 5.460 4.425 ;
        RECT 5.320 4.425 5.700 4.565 ;
        RECT 5.560 4.565 5.700 4.800 ;
        RECT 5.485 4.800 5.775 5.030 ;
        RECT 1.480 3.165 2.655 3.235 ;
        RECT 0.205 4.985 0.495 5.030 ;
        RECT 1.240 3.235 2.655 3.305 ;
        RECT 1.000 3.305 1.935 3.350 ;
        RECT 2.365 3.305 2.655 3.350 ;
        RECT 1.000 3.350 1.620 3.375 ;
        RECT 1.000 3.375 1.380 3.445 ;
        RECT 1.000 3.445 1.140 4.450 ;
        RECT 0.925 4.450 1.215 4.680 ;
        RECT 0.205 3.120 0.495 3.350 ;
        RECT 0.280 3.350 0.420 3.795 ;
        RECT 0.280 3.795 0.660 3.935 ;
        RECT 1.885 4.100 2.175 4.145 ;
        RECT 1.885 4.285 2.175 4.330 ;
        RECT 1.645 3.120 1.935 3.165 ;
        RECT 1.480 3.935 1.695 4.030 ;
        RECT 1.405 4.030 1.695 4.260 ;
        RECT 0.520 3.935 0.660 4.775 ;
        RECT 1.480 4.260 1.620 4.565 ;
        RECT 2.365 4.450 2.655 4.565 ;
        RECT 0.280 4.775 0.660 4.800 ;
        RECT 1.480 4.565 2.655 4.680 ;
        RECT 1.480 4.680 2.580 4.705 ;
        RECT 0.205 4.800 0.660 4.845 ;
        RECT 2.365 3.120 2.655 3.165 ;
        RECT 0.760 1.995 1.860 2.065 ;
        RECT 0.760 2.065 0.975 2.090 ;
        RECT 1.240 2.065 1.860 2.090 ;
        RECT 1.240 2.090 1.935 2.135 ;
        RECT 0.685 2.090 0.975 2.320 ;
        RECT 1.645 2.135 1.935 2.320 ;
        RECT 1.480 0.735 2.580 0.760 ;
        RECT 1.480 0.760 2.655 0.875 ;
        RECT 2.365 0.875 2.655 0.990 ;
        RECT 1.480 0.875 1.620 1.180 ;
        RECT 1.405 1.180 1.695 1.410 ;
        RECT 1.480 1.410 1.695 1.505 ;
        RECT 1.885 1.110 2.175 1.155 ;
        RECT 0.205 0.595 0.660 0.640 ;
        RECT 0.280 0.640 0.660 0.665 ;
        RECT 1.885 1.295 2.175 1.340 ;
        RECT 0.205 0.410 0.495 0.455 ;
        RECT 0.520 0.665 0.660 1.505 ;
        RECT 0.280 1.505 0.660 1.645 ;
        RECT 0.280 1.645 0.420 2.090 ;
        RECT 0.205 2.090 0.495 2.320 ;
        RECT 0.925 0.760 1.215 0.990 ;
        RECT 1.000 0.990 1.140 1.925 ;
        RECT 0.760 1.925 1.380 1.995 ;
        RECT 3.325 1.295 3.615 1.340 ;
        RECT 5.560 0.640 5.700 0.875 ;
        RECT 3.565 0.595 3.855 0.640 ;
        RECT 4.525 0.595 4.815 0.640 ;
        RECT 5.320 0.875 5.700 1.015 ;
        RECT 4.765 0.900 5.055 1.130 ;
        RECT 3.565 0.410 3.855 0.455 ;
        RECT 5.320 1.015 5.460 1.435 ;
        RECT 3.325 1.110 3.615 1.155 ;
        RECT 3.880 1.435 5.460 1.505 ;
        RECT 4.045 0.760 4.335 0.805 ;
        RECT 4.765 1.130 4.980 1.155 ;
        RECT 5.005 1.575 5.295 1.690 ;
        RECT 3.880 1.645 4.020 1.995 ;
        RECT 3.640 1.995 4.020 2.090 ;
        RECT 3.565 2.090 4.020 2.135 ;
        RECT 3.565 2.135 3.855 2.320 ;
        RECT 4.285 1.740 4.575 1.785 ;
        RECT 4.285 1.785 4.740 1.855 ;
        RECT 4.285 1.855 5.220 1.970 ;
        RECT 4.600 1.970 5.220 1.995 ;
        RECT 5.005 1.995 5.220 2.090 ;
        RECT 5.005 2.090 5.295 2.320 ;
        RECT 4.045 0.945 4.335 0.990 ;
        RECT 4.525 0.410 4.815 0.455 ;
        RECT 3.565 0.455 4.815 0.595 ;
        RECT 5.485 0.410 5.775 0.640 ;
  END
END dr_nlatch_1
END LIBRARY
