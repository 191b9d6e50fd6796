# dr_nlatch_1
# Written by etsdr 0.1.0 (etsdr build) from the drawn layout.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dr_nlatch_1
  CLASS CORE ;
  FOREIGN dr_nlatch_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN D_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.695 0.580 1.865 0.780 ;
        RECT 1.695 0.780 2.105 0.960 ;
        RECT 1.935 0.960 2.105 1.110 ;
    END
  END D_T
  PIN D_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.935 4.330 2.105 4.480 ;
        RECT 1.695 4.480 2.105 4.660 ;
        RECT 1.695 4.660 1.865 4.860 ;
    END
  END D_F
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 1.455 1.200 1.625 1.530 ;
        RECT 3.855 1.270 4.025 1.350 ;
        RECT 3.135 1.350 4.025 1.520 ;
        RECT 3.855 1.520 4.025 1.600 ;
        RECT 3.855 3.840 4.025 3.920 ;
        RECT 3.135 3.920 4.025 4.090 ;
        RECT 3.855 4.090 4.025 4.170 ;
        RECT 1.455 3.910 1.625 4.240 ;
      LAYER met1 ;
        RECT 1.395 1.320 1.685 1.365 ;
        RECT 3.075 1.320 3.365 1.365 ;
        RECT 1.395 1.365 3.365 1.505 ;
        RECT 1.395 1.505 1.685 1.550 ;
        RECT 3.075 1.505 3.365 1.550 ;
        RECT 1.395 3.890 1.685 3.935 ;
        RECT 3.075 3.890 3.365 3.935 ;
        RECT 1.395 3.935 3.365 4.075 ;
        RECT 1.395 4.075 1.685 4.120 ;
        RECT 3.075 4.075 3.365 4.120 ;
    END
  END CLK
  PIN Q_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.575 0.280 4.745 0.610 ;
        RECT 5.295 0.780 5.465 1.590 ;
        RECT 2.655 1.700 2.825 2.500 ;
        RECT 6.015 2.120 6.185 3.320 ;
        RECT 4.815 4.190 4.985 4.520 ;
      LAYER met1 ;
        RECT 4.515 0.410 4.805 0.455 ;
        RECT 4.515 0.455 4.970 0.640 ;
        RECT 4.830 0.640 4.970 0.665 ;
        RECT 4.830 0.665 5.210 0.760 ;
        RECT 4.830 0.760 5.525 0.805 ;
        RECT 5.070 0.805 5.525 0.945 ;
        RECT 5.235 0.945 5.525 0.990 ;
        RECT 5.235 1.390 5.525 1.435 ;
        RECT 5.070 1.435 5.525 1.505 ;
        RECT 2.595 1.670 2.885 1.715 ;
        RECT 4.830 1.505 5.525 1.715 ;
        RECT 2.595 1.715 5.930 1.785 ;
        RECT 2.595 1.785 6.170 1.855 ;
        RECT 2.595 1.855 2.885 1.900 ;
        RECT 5.790 1.855 6.170 1.925 ;
        RECT 6.030 1.925 6.170 2.090 ;
        RECT 5.955 2.090 6.245 2.320 ;
        RECT 5.955 3.120 6.245 3.350 ;
        RECT 6.030 3.350 6.170 3.515 ;
        RECT 5.790 3.515 6.170 3.655 ;
        RECT 5.790 3.655 5.930 4.005 ;
        RECT 5.550 4.005 5.930 4.075 ;
        RECT 4.830 4.075 5.930 4.145 ;
        RECT 4.830 4.145 5.690 4.170 ;
        RECT 4.755 4.170 5.690 4.215 ;
        RECT 4.755 4.215 5.045 4.400 ;
    END
  END Q_T
  PIN Q_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.655 2.940 2.825 3.740 ;
        RECT 4.815 1.410 4.985 1.770 ;
        RECT 4.815 1.770 5.225 1.940 ;
        RECT 5.055 1.940 5.225 3.850 ;
        RECT 5.055 3.850 5.465 4.020 ;
        RECT 5.295 4.020 5.465 4.660 ;
        RECT 4.575 4.830 4.745 5.160 ;
      LAYER met1 ;
        RECT 2.595 3.540 2.885 3.585 ;
        RECT 2.595 3.585 4.970 3.655 ;
        RECT 2.595 3.655 5.210 3.680 ;
        RECT 2.595 3.680 5.285 3.725 ;
        RECT 2.595 3.725 2.885 3.770 ;
        RECT 4.830 3.725 5.285 3.795 ;
        RECT 4.995 3.795 5.285 3.910 ;
        RECT 5.235 4.450 5.525 4.565 ;
        RECT 5.070 4.565 5.525 4.680 ;
        RECT 5.070 4.680 5.450 4.705 ;
        RECT 5.070 4.705 5.210 4.775 ;
        RECT 4.830 4.775 5.210 4.800 ;
        RECT 4.515 4.800 5.210 4.915 ;
        RECT 4.515 4.915 4.970 4.985 ;
        RECT 4.515 4.985 4.805 5.030 ;
    END
  END Q_F
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 6.440 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
        RECT 0.000 5.200 6.440 5.680 ;
    END
  END VGND
  OBS
      LAYER li1 ;
        RECT 0.255 0.280 0.425 0.610 ;
        RECT 1.215 0.280 1.385 0.610 ;
        RECT 3.135 0.280 3.305 0.440 ;
        RECT 2.895 0.440 3.305 0.610 ;
        RECT 0.000 -0.085 6.440 0.085 ;
        RECT 0.735 0.085 0.905 0.610 ;
        RECT 3.615 0.085 3.785 0.610 ;
        RECT 5.055 0.085 5.225 0.610 ;
        RECT 0.975 0.850 1.145 1.180 ;
        RECT 0.495 1.410 0.665 1.770 ;
        RECT 0.495 1.770 0.905 1.940 ;
        RECT 0.735 1.940 0.905 2.290 ;
        RECT 0.255 2.110 0.425 2.440 ;
        RECT 2.175 0.280 2.345 0.440 ;
        RECT 2.175 0.440 2.585 0.610 ;
        RECT 2.415 0.610 2.585 0.790 ;
        RECT 2.895 0.780 3.065 0.790 ;
        RECT 2.415 0.790 3.065 0.860 ;
        RECT 3.375 0.780 3.545 0.860 ;
        RECT 4.335 0.850 4.505 0.860 ;
        RECT 2.415 0.860 4.505 0.960 ;
        RECT 2.655 0.960 4.505 1.030 ;
        RECT 2.655 1.030 3.065 1.110 ;
        RECT 3.375 1.030 3.545 1.110 ;
        RECT 4.335 1.030 4.505 1.180 ;
        RECT 2.655 1.110 2.825 1.350 ;
        RECT 2.175 1.350 2.825 1.520 ;
        RECT 2.175 1.520 2.345 1.770 ;
        RECT 1.695 1.770 2.345 1.940 ;
        RECT 1.935 1.940 2.345 2.080 ;
        RECT 1.935 2.080 2.105 2.110 ;
        RECT 1.695 2.110 2.105 2.290 ;
        RECT 1.695 2.290 1.865 2.440 ;
        RECT 4.335 1.350 4.505 1.770 ;
        RECT 4.095 1.770 4.505 1.940 ;
        RECT 4.095 1.940 4.265 2.440 ;
        RECT 5.535 0.280 5.705 0.440 ;
        RECT 5.535 0.440 5.945 0.610 ;
        RECT 5.775 0.610 5.945 1.770 ;
        RECT 5.535 1.770 5.945 1.940 ;
        RECT 5.535 1.940 5.705 2.440 ;
        RECT 0.255 3.000 0.425 3.330 ;
        RECT 1.215 2.110 1.385 2.635 ;
        RECT 0.000 2.635 2.485 2.805 ;
        RECT 1.215 2.805 1.385 3.330 ;
        RECT 3.135 1.830 3.305 2.635 ;
        RECT 4.575 2.110 4.745 2.635 ;
        RECT 2.995 2.635 4.885 2.805 ;
        RECT 4.575 2.805 4.745 3.330 ;
        RECT 3.135 2.805 3.305 3.610 ;
        RECT 0.735 3.150 0.905 3.500 ;
        RECT 0.495 3.500 0.905 3.670 ;
        RECT 0.495 3.670 0.665 4.030 ;
        RECT 4.095 3.000 4.265 3.500 ;
        RECT 4.095 3.500 4.505 3.670 ;
        RECT 4.335 3.670 4.505 4.090 ;
        RECT 0.975 4.260 1.145 4.590 ;
        RECT 0.255 4.830 0.425 5.160 ;
        RECT 1.215 4.830 1.385 5.160 ;
        RECT 1.695 3.000 1.865 3.150 ;
        RECT 1.695 3.150 2.105 3.330 ;
        RECT 1.935 3.330 2.105 3.360 ;
        RECT 1.935 3.360 2.345 3.500 ;
        RECT 1.695 3.500 2.345 3.670 ;
        RECT 2.175 3.670 2.345 3.920 ;
        RECT 2.175 3.920 2.825 4.090 ;
        RECT 2.655 4.090 2.825 4.330 ;
        RECT 2.655 4.330 3.065 4.410 ;
        RECT 3.375 4.330 3.545 4.410 ;
        RECT 4.335 4.260 4.505 4.410 ;
        RECT 2.655 4.410 4.505 4.480 ;
        RECT 2.415 4.480 4.505 4.580 ;
        RECT 4.335 4.580 4.505 4.590 ;
        RECT 2.415 4.580 3.065 4.650 ;
        RECT 2.895 4.650 3.065 4.660 ;
        RECT 3.375 4.580 3.545 4.660 ;
        RECT 2.415 4.650 2.585 4.830 ;
        RECT 2.175 4.830 2.585 5.000 ;
        RECT 2.175 5.000 2.345 5.160 ;
        RECT 2.895 4.830 3.305 5.000 ;
        RECT 3.135 5.000 3.305 5.160 ;
        RECT 5.535 3.000 5.705 3.500 ;
        RECT 5.535 3.500 5.945 3.670 ;
        RECT 5.775 3.670 5.945 4.830 ;
        RECT 5.535 4.830 5.945 5.000 ;
        RECT 5.535 5.000 5.705 5.160 ;
        RECT 0.735 4.830 0.905 5.355 ;
        RECT 3.615 4.830 3.785 5.355 ;
        RECT 5.055 4.830 5.225 5.355 ;
        RECT 0.000 5.355 6.440 5.525 ;
      LAYER met1 ;
        RECT 0.195 0.410 0.485 0.455 ;
        RECT 1.155 0.410 1.445 0.455 ;
        RECT 0.195 0.455 1.445 0.595 ;
        RECT 0.195 0.595 0.485 0.640 ;
        RECT 1.155 0.595 1.445 0.640 ;
        RECT 2.835 0.410 3.125 0.525 ;
        RECT 2.670 0.525 3.125 0.640 ;
        RECT 2.670 0.640 3.050 0.665 ;
        RECT 0.915 0.900 1.205 0.945 ;
        RECT 2.670 0.665 2.810 0.945 ;
        RECT 0.915 0.945 3.290 1.015 ;
        RECT 0.915 1.015 3.770 1.085 ;
        RECT 0.915 1.085 1.205 1.130 ;
        RECT 3.150 1.085 3.770 1.155 ;
        RECT 3.630 1.155 3.770 1.225 ;
        RECT 3.630 1.225 4.010 1.365 ;
        RECT 4.275 1.320 4.565 1.365 ;
        RECT 3.870 1.365 4.565 1.505 ;
        RECT 4.275 1.505 4.565 1.550 ;
        RECT 1.635 1.740 1.925 1.785 ;
        RECT 0.270 1.785 1.925 1.925 ;
        RECT 1.635 1.925 1.925 1.970 ;
        RECT 0.270 1.925 0.410 2.090 ;
        RECT 0.195 2.090 0.485 2.320 ;
        RECT 2.190 2.065 5.690 2.090 ;
        RECT 0.675 2.090 0.965 2.135 ;
        RECT 2.190 2.090 5.765 2.135 ;
        RECT 0.675 2.135 5.765 2.205 ;
        RECT 0.675 2.205 2.330 2.275 ;
        RECT 0.675 2.275 0.965 2.320 ;
        RECT 5.475 2.205 5.765 2.320 ;
        RECT 0.675 3.120 0.965 3.165 ;
        RECT 0.675 3.165 2.330 3.235 ;
        RECT 5.475 3.120 5.765 3.235 ;
        RECT 0.675 3.235 5.765 3.305 ;
        RECT 0.675 3.305 0.965 3.350 ;
        RECT 2.190 3.305 5.765 3.350 ;
        RECT 2.190 3.350 5.690 3.375 ;
        RECT 0.195 3.120 0.485 3.350 ;
        RECT 0.270 3.350 0.410 3.515 ;
        RECT 1.635 3.470 1.925 3.515 ;
        RECT 0.270 3.515 1.925 3.655 ;
        RECT 1.635 3.655 1.925 3.700 ;
        RECT 0.195 4.800 0.485 4.845 ;
        RECT 1.155 4.800 1.445 4.845 ;
        RECT 0.195 4.845 1.445 4.985 ;
        RECT 0.195 4.985 0.485 5.030 ;
        RECT 1.155 4.985 1.445 5.030 ;
        RECT 4.275 3.890 4.565 3.935 ;
        RECT 3.870 3.935 4.565 4.075 ;
        RECT 4.275 4.075 4.565 4.120 ;
        RECT 3.630 4.075 4.010 4.215 ;
        RECT 3.630 4.215 3.770 4.285 ;
        RECT 0.915 4.310 1.205 4.355 ;
        RECT 3.150 4.285 3.770 4.355 ;
        RECT 0.915 4.355 3.770 4.425 ;
        RECT 0.915 4.425 3.290 4.495 ;
        RECT 0.915 4.495 1.205 4.540 ;
        RECT 2.670 4.495 2.810 4.775 ;
        RECT 2.670 4.775 3.050 4.800 ;
        RECT 2.670 4.800 3.125 4.915 ;
        RECT 2.835 4.915 3.125 5.030 ;
  END
END dr_nlatch_1
END LIBRARY
