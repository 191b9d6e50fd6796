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
        RECT 1.945 0.850 2.115 1.180 ;
    END
  END D_T
  PIN D_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.945 4.260 2.115 4.590 ;
    END
  END D_F
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 3.865 0.780 4.035 1.110 ;
        RECT 1.465 1.270 1.635 1.420 ;
        RECT 1.465 1.420 1.875 1.590 ;
        RECT 1.465 1.590 1.635 1.600 ;
        RECT 1.465 3.840 1.635 3.850 ;
        RECT 1.465 3.850 1.875 4.020 ;
        RECT 1.465 4.020 1.635 4.170 ;
        RECT 3.865 4.330 4.035 4.660 ;
    END
  END CLK
  PIN Q_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.585 0.280 4.755 0.790 ;
        RECT 5.305 0.780 5.475 0.790 ;
        RECT 4.585 0.790 5.475 0.960 ;
        RECT 5.305 0.960 5.475 1.110 ;
        RECT 2.665 1.770 2.835 2.500 ;
        RECT 5.065 1.980 5.235 3.390 ;
        RECT 4.825 3.700 4.995 4.030 ;
    END
  END Q_T
  PIN Q_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.665 2.940 2.835 3.670 ;
        RECT 4.825 1.410 4.995 1.630 ;
        RECT 4.585 1.630 4.995 1.700 ;
        RECT 3.625 1.700 4.995 1.800 ;
        RECT 3.625 1.800 4.755 1.870 ;
        RECT 3.625 1.870 3.795 3.740 ;
        RECT 5.305 4.330 5.475 4.480 ;
        RECT 4.585 4.480 5.475 4.650 ;
        RECT 5.305 4.650 5.475 4.660 ;
        RECT 4.585 4.650 4.755 5.160 ;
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
        RECT 1.225 0.280 1.395 0.610 ;
        RECT 0.000 -0.085 5.980 0.085 ;
        RECT 0.745 0.085 0.915 0.610 ;
        RECT 3.625 0.085 3.795 0.610 ;
        RECT 5.065 0.085 5.235 0.610 ;
        RECT 5.545 0.280 5.715 0.610 ;
        RECT 3.145 0.280 3.315 0.890 ;
        RECT 0.505 0.780 0.675 1.110 ;
        RECT 0.985 1.060 1.155 1.390 ;
        RECT 0.265 2.110 0.435 2.440 ;
        RECT 2.185 0.280 2.355 0.440 ;
        RECT 2.185 0.440 2.595 0.610 ;
        RECT 2.425 0.610 2.595 1.140 ;
        RECT 2.905 1.060 3.075 1.140 ;
        RECT 3.385 1.060 3.555 1.140 ;
        RECT 2.425 1.140 3.555 1.280 ;
        RECT 4.345 1.130 4.515 1.280 ;
        RECT 2.425 1.280 4.515 1.310 ;
        RECT 2.425 1.310 3.075 1.390 ;
        RECT 2.425 1.390 2.835 1.420 ;
        RECT 3.385 1.310 4.515 1.450 ;
        RECT 4.345 1.450 4.515 1.460 ;
        RECT 2.185 1.420 2.835 1.590 ;
        RECT 2.185 1.590 2.355 1.770 ;
        RECT 0.745 1.770 2.355 1.940 ;
        RECT 1.945 1.940 2.355 2.110 ;
        RECT 1.705 2.110 2.355 2.150 ;
        RECT 1.705 2.150 2.115 2.290 ;
        RECT 1.705 2.290 1.875 2.440 ;
        RECT 4.105 2.050 4.275 2.440 ;
        RECT 5.545 2.110 5.715 2.440 ;
        RECT 0.265 3.000 0.435 3.330 ;
        RECT 1.225 2.110 1.395 2.635 ;
        RECT 0.000 2.635 2.495 2.805 ;
        RECT 1.225 2.805 1.395 3.330 ;
        RECT 4.585 2.110 4.755 2.635 ;
        RECT 3.965 2.635 4.895 2.805 ;
        RECT 4.585 2.805 4.755 3.330 ;
        RECT 5.545 3.000 5.715 3.330 ;
        RECT 4.105 3.000 4.275 3.390 ;
        RECT 3.145 1.830 3.315 2.635 ;
        RECT 3.005 2.635 3.455 2.805 ;
        RECT 3.145 2.805 3.315 3.610 ;
        RECT 0.985 4.050 1.155 4.380 ;
        RECT 0.505 4.330 0.675 4.660 ;
        RECT 0.265 4.830 0.435 5.160 ;
        RECT 1.225 4.830 1.395 5.160 ;
        RECT 1.705 3.000 1.875 3.150 ;
        RECT 1.705 3.150 2.115 3.290 ;
        RECT 1.705 3.290 2.355 3.330 ;
        RECT 1.945 3.330 2.355 3.500 ;
        RECT 0.745 3.500 2.355 3.670 ;
        RECT 2.185 3.670 2.355 3.850 ;
        RECT 4.345 3.980 4.515 3.990 ;
        RECT 2.185 3.850 2.835 4.020 ;
        RECT 2.425 4.020 2.835 4.050 ;
        RECT 2.425 4.050 3.075 4.130 ;
        RECT 3.385 3.990 4.515 4.130 ;
        RECT 2.425 4.130 4.515 4.160 ;
        RECT 2.425 4.160 3.555 4.300 ;
        RECT 4.345 4.160 4.515 4.310 ;
        RECT 2.905 4.300 3.075 4.380 ;
        RECT 3.385 4.300 3.555 4.380 ;
        RECT 2.425 4.300 2.595 4.830 ;
        RECT 2.185 4.830 2.595 5.000 ;
        RECT 2.185 5.000 2.355 5.160 ;
        RECT 3.145 4.550 3.315 5.160 ;
        RECT 5.545 4.830 5.715 5.160 ;
        RECT 0.745 4.830 0.915 5.355 ;
        RECT 3.625 4.830 3.795 5.355 ;
        RECT 5.065 4.830 5.235 5.355 ;
        RECT 0.000 5.355 5.980 5.525 ;
      LAYER met1 ;
        RECT 2.680 1.295 3.300 1.365 ;
        RECT 1.720 1.365 3.300 1.390 ;
        RECT 1.645 1.390 3.300 1.435 ;
        RECT 2.605 1.785 3.300 1.925 ;
        RECT 2.200 0.805 3.375 0.920 ;
        RECT 2.200 0.920 3.300 0.945 ;
        RECT 2.200 2.135 4.335 2.205 ;
        RECT 2.200 2.205 3.300 2.275 ;
        RECT 2.680 0.385 3.780 0.455 ;
        RECT 1.960 0.455 5.775 0.525 ;
        RECT 1.645 4.005 3.300 4.050 ;
        RECT 1.720 4.050 3.300 4.075 ;
        RECT 2.680 4.075 3.300 4.145 ;
        RECT 2.605 3.515 3.300 3.655 ;
        RECT 2.200 3.165 3.300 3.235 ;
        RECT 2.200 3.235 4.335 3.305 ;
        RECT 2.200 4.495 3.300 4.520 ;
        RECT 2.200 4.520 3.375 4.635 ;
        RECT 1.960 4.915 5.775 4.985 ;
        RECT 2.680 4.985 3.780 5.055 ;
        RECT 3.805 4.355 4.095 4.540 ;
        RECT 4.765 3.750 5.055 3.980 ;
        RECT 3.160 3.655 3.300 3.725 ;
        RECT 3.565 3.540 3.855 3.725 ;
        RECT 3.160 3.725 3.855 3.865 ;
        RECT 3.640 3.865 4.500 4.005 ;
        RECT 4.360 4.005 4.500 4.425 ;
        RECT 4.360 4.425 4.740 4.450 ;
        RECT 4.360 4.450 4.815 4.565 ;
        RECT 4.525 4.565 4.815 4.680 ;
        RECT 5.005 3.190 5.295 3.235 ;
        RECT 4.045 3.190 4.335 3.235 ;
        RECT 4.840 3.235 5.295 3.420 ;
        RECT 3.160 3.305 4.335 3.375 ;
        RECT 4.045 3.375 4.335 3.420 ;
        RECT 4.840 3.420 4.980 3.750 ;
        RECT 3.160 4.145 3.300 4.215 ;
        RECT 3.085 4.635 3.375 4.750 ;
        RECT 5.485 3.120 5.775 3.350 ;
        RECT 5.560 3.350 5.700 3.935 ;
        RECT 5.320 3.935 5.700 4.075 ;
        RECT 5.320 4.075 5.460 4.800 ;
        RECT 5.320 4.800 5.775 4.845 ;
        RECT 3.640 4.845 5.775 4.915 ;
        RECT 3.160 4.215 4.020 4.310 ;
        RECT 5.485 4.985 5.775 5.030 ;
        RECT 3.160 4.310 4.095 4.355 ;
        RECT 1.240 3.445 1.380 3.865 ;
        RECT 1.000 3.865 1.380 4.005 ;
        RECT 1.000 4.005 1.215 4.100 ;
        RECT 0.925 4.100 1.215 4.215 ;
        RECT 0.925 4.215 2.340 4.330 ;
        RECT 1.000 4.330 2.340 4.355 ;
        RECT 2.200 4.355 2.340 4.495 ;
        RECT 0.685 3.445 0.900 3.470 ;
        RECT 0.685 3.470 0.975 3.700 ;
        RECT 0.205 3.120 0.495 3.235 ;
        RECT 0.205 4.800 0.495 4.845 ;
        RECT 1.165 4.800 1.455 4.845 ;
        RECT 0.205 4.845 1.455 4.985 ;
        RECT 0.205 4.985 0.495 5.030 ;
        RECT 1.165 4.985 1.455 5.030 ;
        RECT 0.205 3.235 0.660 3.305 ;
        RECT 0.205 3.305 0.900 3.350 ;
        RECT 0.280 3.350 0.900 3.375 ;
        RECT 0.445 4.380 0.735 4.495 ;
        RECT 0.445 4.495 1.860 4.610 ;
        RECT 0.520 4.610 1.860 4.635 ;
        RECT 1.720 4.635 1.860 4.775 ;
        RECT 2.605 3.470 2.895 3.515 ;
        RECT 1.720 4.775 2.100 4.845 ;
        RECT 1.645 3.820 1.935 3.935 ;
        RECT 1.720 4.845 2.820 4.915 ;
        RECT 2.605 3.655 2.895 3.700 ;
        RECT 1.645 3.935 2.820 4.005 ;
        RECT 0.520 3.375 0.900 3.445 ;
        RECT 1.240 3.305 2.340 3.445 ;
        RECT 0.925 1.110 2.340 1.225 ;
        RECT 0.925 1.225 1.215 1.340 ;
        RECT 1.000 1.340 1.215 1.435 ;
        RECT 1.000 1.435 1.380 1.575 ;
        RECT 1.240 1.575 1.380 1.995 ;
        RECT 1.240 1.995 2.340 2.135 ;
        RECT 1.165 0.410 1.455 0.455 ;
        RECT 0.205 0.455 1.455 0.595 ;
        RECT 0.685 1.740 0.975 1.970 ;
        RECT 0.685 1.970 0.900 1.995 ;
        RECT 0.520 1.995 0.900 2.065 ;
        RECT 0.280 2.065 0.900 2.090 ;
        RECT 0.205 2.090 0.900 2.135 ;
        RECT 0.205 2.135 0.660 2.205 ;
        RECT 0.205 2.205 0.495 2.320 ;
        RECT 1.645 1.435 2.820 1.505 ;
        RECT 1.645 1.505 1.935 1.620 ;
        RECT 1.720 0.525 2.820 0.595 ;
        RECT 1.720 0.595 2.100 0.665 ;
        RECT 1.720 0.665 1.860 0.805 ;
        RECT 0.520 0.805 1.860 0.830 ;
        RECT 0.445 0.830 1.860 0.945 ;
        RECT 0.445 0.945 0.735 1.060 ;
        RECT 2.605 1.740 2.895 1.785 ;
        RECT 0.205 0.595 0.495 0.640 ;
        RECT 2.605 1.925 2.895 1.970 ;
        RECT 1.165 0.595 1.455 0.640 ;
        RECT 0.205 0.410 0.495 0.455 ;
        RECT 2.200 0.945 2.340 1.085 ;
        RECT 1.000 1.085 2.340 1.110 ;
        RECT 3.160 1.130 4.020 1.225 ;
        RECT 4.045 2.020 4.335 2.065 ;
        RECT 3.160 1.225 3.300 1.295 ;
        RECT 3.160 2.065 4.335 2.135 ;
        RECT 5.320 0.640 5.460 1.365 ;
        RECT 5.320 1.365 5.700 1.505 ;
        RECT 5.560 1.505 5.700 2.090 ;
        RECT 5.485 2.090 5.775 2.320 ;
        RECT 4.600 1.715 4.740 1.995 ;
        RECT 4.045 2.205 4.335 2.250 ;
        RECT 5.005 1.950 5.295 1.995 ;
        RECT 4.600 1.995 5.295 2.135 ;
        RECT 5.005 2.135 5.295 2.180 ;
        RECT 3.085 0.690 3.375 0.805 ;
        RECT 3.805 0.900 4.095 1.085 ;
        RECT 4.765 0.760 5.055 0.990 ;
        RECT 4.840 0.990 4.980 1.435 ;
        RECT 4.600 1.435 4.980 1.575 ;
        RECT 3.880 1.575 4.740 1.645 ;
        RECT 5.485 0.410 5.775 0.455 ;
        RECT 3.160 1.645 4.740 1.715 ;
        RECT 3.160 1.085 4.095 1.130 ;
        RECT 3.640 0.525 5.775 0.595 ;
        RECT 5.320 0.595 5.775 0.640 ;
        RECT 3.160 1.715 4.020 1.785 ;
  END
END dr_nlatch_1
END LIBRARY
