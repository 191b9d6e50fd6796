# dr_platch_1
# Written by etsdr 0.1.0 (etsdr build) from the drawn layout.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dr_platch_1
  CLASS CORE ;
  FOREIGN dr_platch_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN D_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.495 1.200 0.665 1.280 ;
        RECT 0.495 1.280 0.905 1.450 ;
        RECT 0.495 1.450 0.665 1.530 ;
    END
  END D_T
  PIN D_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.495 3.910 0.665 3.990 ;
        RECT 0.495 3.990 0.905 4.160 ;
        RECT 0.495 4.160 0.665 4.240 ;
    END
  END D_F
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.975 0.780 1.145 1.110 ;
        RECT 3.855 0.790 4.025 1.180 ;
        RECT 3.855 4.260 4.025 4.650 ;
        RECT 0.975 4.330 1.145 4.660 ;
      LAYER met1 ;
        RECT 2.910 0.735 4.010 0.760 ;
        RECT 2.910 0.760 4.085 0.805 ;
        RECT 0.915 0.830 1.205 0.875 ;
        RECT 1.470 0.805 4.085 0.875 ;
        RECT 0.915 0.875 3.050 0.945 ;
        RECT 3.795 0.875 4.085 0.990 ;
        RECT 0.915 0.945 1.610 1.015 ;
        RECT 0.915 1.015 1.205 1.060 ;
        RECT 0.915 4.380 1.205 4.425 ;
        RECT 0.915 4.425 1.610 4.495 ;
        RECT 0.915 4.495 3.050 4.565 ;
        RECT 3.795 4.450 4.085 4.565 ;
        RECT 0.915 4.565 1.205 4.610 ;
        RECT 1.470 4.565 4.085 4.635 ;
        RECT 2.910 4.635 4.085 4.680 ;
        RECT 2.910 4.680 4.010 4.705 ;
    END
  END CLK
  PIN Q_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.135 0.280 3.305 0.440 ;
        RECT 2.655 0.440 3.305 0.610 ;
        RECT 2.655 0.610 2.825 0.780 ;
        RECT 1.455 0.780 1.625 0.860 ;
        RECT 2.415 0.780 2.825 0.860 ;
        RECT 1.455 0.860 2.825 0.960 ;
        RECT 1.455 0.960 2.585 1.030 ;
        RECT 2.415 1.030 2.585 1.110 ;
        RECT 1.455 1.030 1.625 1.770 ;
        RECT 1.455 1.770 3.305 1.940 ;
        RECT 3.135 1.940 3.305 2.440 ;
        RECT 6.015 2.120 6.185 3.320 ;
        RECT 1.935 3.500 2.105 4.030 ;
        RECT 2.895 3.840 3.065 4.170 ;
      LAYER met1 ;
        RECT 2.835 1.740 3.125 1.785 ;
        RECT 2.835 1.785 5.450 1.925 ;
        RECT 2.835 1.925 3.125 1.970 ;
        RECT 5.310 1.925 5.690 1.995 ;
        RECT 5.310 1.995 5.930 2.065 ;
        RECT 5.550 2.065 6.170 2.090 ;
        RECT 5.550 2.090 6.245 2.135 ;
        RECT 5.790 2.135 6.245 2.205 ;
        RECT 5.955 2.205 6.245 2.320 ;
        RECT 5.955 3.120 6.245 3.165 ;
        RECT 5.310 3.165 6.245 3.305 ;
        RECT 5.955 3.305 6.245 3.350 ;
        RECT 5.310 3.305 5.450 3.445 ;
        RECT 1.875 3.470 2.165 3.515 ;
        RECT 5.070 3.445 5.450 3.515 ;
        RECT 1.875 3.515 5.450 3.585 ;
        RECT 1.875 3.585 5.210 3.655 ;
        RECT 1.875 3.655 2.165 3.700 ;
        RECT 2.910 3.655 3.050 3.820 ;
        RECT 2.835 3.820 3.125 4.050 ;
    END
  END Q_T
  PIN Q_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.935 1.270 2.105 1.350 ;
        RECT 2.895 1.270 3.065 1.350 ;
        RECT 1.935 1.350 3.065 1.420 ;
        RECT 1.935 1.420 3.785 1.520 ;
        RECT 2.895 1.520 3.785 1.590 ;
        RECT 1.935 1.520 2.105 1.600 ;
        RECT 2.895 1.590 3.065 1.600 ;
        RECT 3.615 1.590 3.785 2.635 ;
        RECT 3.375 2.635 3.785 2.660 ;
        RECT 3.135 2.660 3.785 2.805 ;
        RECT 3.135 2.805 3.545 2.830 ;
        RECT 3.135 2.830 3.305 3.500 ;
        RECT 2.415 3.500 3.305 3.670 ;
        RECT 1.455 4.330 1.625 4.410 ;
        RECT 2.415 3.670 2.585 4.410 ;
        RECT 1.455 4.410 2.585 4.480 ;
        RECT 1.455 4.480 2.825 4.580 ;
        RECT 1.455 4.580 1.625 4.660 ;
        RECT 2.415 4.580 2.825 4.660 ;
        RECT 2.655 4.660 2.825 4.830 ;
        RECT 2.655 4.830 3.305 5.000 ;
        RECT 3.135 5.000 3.305 5.160 ;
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
        RECT 1.215 0.280 1.385 0.440 ;
        RECT 0.975 0.440 1.865 0.610 ;
        RECT 0.000 -0.085 6.440 0.085 ;
        RECT 2.175 0.085 2.345 0.610 ;
        RECT 3.615 0.085 3.785 0.610 ;
        RECT 5.055 0.085 5.225 0.610 ;
        RECT 4.095 0.280 4.265 0.440 ;
        RECT 4.095 0.440 4.505 0.610 ;
        RECT 4.335 0.610 4.505 0.790 ;
        RECT 5.295 0.780 5.465 0.790 ;
        RECT 4.335 0.790 5.465 0.960 ;
        RECT 5.295 0.960 5.465 1.110 ;
        RECT 3.375 0.920 3.545 1.250 ;
        RECT 4.335 1.130 4.505 1.460 ;
        RECT 1.215 2.110 1.385 2.120 ;
        RECT 1.215 2.120 1.625 2.290 ;
        RECT 1.215 2.290 1.385 2.440 ;
        RECT 5.535 0.280 5.705 0.440 ;
        RECT 5.535 0.440 5.945 0.610 ;
        RECT 4.815 1.200 4.985 1.280 ;
        RECT 5.775 0.610 5.945 1.280 ;
        RECT 4.815 1.280 5.945 1.450 ;
        RECT 4.815 1.450 4.985 1.530 ;
        RECT 5.775 1.450 5.945 1.770 ;
        RECT 5.535 1.770 5.945 1.940 ;
        RECT 5.535 1.940 5.705 2.440 ;
        RECT 0.255 1.700 1.145 1.870 ;
        RECT 0.255 1.870 0.425 2.500 ;
        RECT 4.575 1.830 4.745 2.500 ;
        RECT 1.215 3.000 1.385 3.150 ;
        RECT 1.215 3.150 1.625 3.320 ;
        RECT 1.215 3.320 1.385 3.330 ;
        RECT 0.735 2.120 0.905 2.635 ;
        RECT 2.175 2.110 2.345 2.635 ;
        RECT 0.735 2.635 2.345 2.805 ;
        RECT 0.735 2.805 0.905 3.320 ;
        RECT 2.175 2.805 2.345 3.330 ;
        RECT 2.655 2.110 2.825 2.635 ;
        RECT 2.515 2.635 2.965 2.805 ;
        RECT 2.655 2.805 2.825 3.330 ;
        RECT 5.055 2.110 5.225 2.635 ;
        RECT 4.915 2.635 5.845 2.805 ;
        RECT 5.055 2.805 5.225 3.330 ;
        RECT 4.095 1.830 4.265 2.635 ;
        RECT 3.955 2.635 4.405 2.805 ;
        RECT 4.095 2.805 4.265 3.610 ;
        RECT 4.575 2.940 4.745 3.610 ;
        RECT 0.255 2.940 0.425 3.570 ;
        RECT 0.255 3.570 1.145 3.740 ;
        RECT 4.335 3.980 4.505 4.310 ;
        RECT 3.375 4.190 3.545 4.520 ;
        RECT 0.975 4.830 1.865 5.000 ;
        RECT 1.215 5.000 1.385 5.160 ;
        RECT 5.295 4.330 5.465 4.480 ;
        RECT 4.335 4.480 5.465 4.650 ;
        RECT 5.295 4.650 5.465 4.660 ;
        RECT 4.335 4.650 4.505 4.830 ;
        RECT 4.095 4.830 4.505 5.000 ;
        RECT 4.095 5.000 4.265 5.160 ;
        RECT 5.535 3.000 5.705 3.500 ;
        RECT 5.535 3.500 5.945 3.670 ;
        RECT 4.815 3.910 4.985 3.990 ;
        RECT 5.775 3.670 5.945 3.990 ;
        RECT 4.815 3.990 5.945 4.160 ;
        RECT 4.815 4.160 4.985 4.240 ;
        RECT 5.775 4.160 5.945 4.830 ;
        RECT 5.535 4.830 5.945 5.000 ;
        RECT 5.535 5.000 5.705 5.160 ;
        RECT 2.175 4.830 2.345 5.355 ;
        RECT 3.615 4.830 3.785 5.355 ;
        RECT 5.055 4.830 5.225 5.355 ;
        RECT 0.000 5.355 6.440 5.525 ;
      LAYER met1 ;
        RECT 1.635 0.410 1.925 0.455 ;
        RECT 1.635 0.455 4.490 0.525 ;
        RECT 1.635 0.525 4.730 0.595 ;
        RECT 1.635 0.595 1.925 0.640 ;
        RECT 4.350 0.595 4.730 0.665 ;
        RECT 4.590 0.665 4.730 1.015 ;
        RECT 4.350 1.015 4.730 1.110 ;
        RECT 4.275 1.110 4.730 1.155 ;
        RECT 4.275 1.155 4.565 1.340 ;
        RECT 3.315 1.040 3.605 1.085 ;
        RECT 5.235 0.900 5.525 1.085 ;
        RECT 5.070 1.085 5.525 1.130 ;
        RECT 1.950 1.085 3.605 1.155 ;
        RECT 1.710 1.155 3.605 1.225 ;
        RECT 5.070 1.130 5.450 1.225 ;
        RECT 3.315 1.225 3.605 1.270 ;
        RECT 1.470 1.225 2.090 1.295 ;
        RECT 5.070 1.225 5.210 1.295 ;
        RECT 1.470 1.295 1.850 1.365 ;
        RECT 3.390 1.270 3.530 1.435 ;
        RECT 4.830 1.295 5.210 1.435 ;
        RECT 1.230 1.365 1.610 1.505 ;
        RECT 3.390 1.435 3.770 1.505 ;
        RECT 4.830 1.435 4.970 1.505 ;
        RECT 3.390 1.505 4.970 1.575 ;
        RECT 3.630 1.575 4.970 1.645 ;
        RECT 1.230 1.505 1.370 1.670 ;
        RECT 0.915 1.670 1.370 1.855 ;
        RECT 0.915 1.855 1.205 1.900 ;
        RECT 0.915 0.410 1.205 0.455 ;
        RECT 0.750 0.455 1.205 0.525 ;
        RECT 0.510 0.525 1.205 0.640 ;
        RECT 0.510 0.640 0.890 0.665 ;
        RECT 0.510 0.665 0.650 0.945 ;
        RECT 0.270 0.945 0.650 1.085 ;
        RECT 0.270 1.085 0.410 1.995 ;
        RECT 0.270 1.995 0.650 2.090 ;
        RECT 0.270 2.090 0.965 2.135 ;
        RECT 0.510 2.135 0.965 2.275 ;
        RECT 0.675 2.275 0.965 2.320 ;
        RECT 1.395 2.090 1.685 2.135 ;
        RECT 4.515 2.090 4.805 2.135 ;
        RECT 1.395 2.135 4.805 2.275 ;
        RECT 1.395 2.275 1.685 2.320 ;
        RECT 4.515 2.275 4.805 2.320 ;
        RECT 1.395 3.120 1.685 3.165 ;
        RECT 4.515 3.120 4.805 3.165 ;
        RECT 1.395 3.165 4.805 3.305 ;
        RECT 1.395 3.305 1.685 3.350 ;
        RECT 4.515 3.305 4.805 3.350 ;
        RECT 0.915 3.540 1.205 3.585 ;
        RECT 0.915 3.585 1.370 3.770 ;
        RECT 3.630 3.795 4.970 3.865 ;
        RECT 1.230 3.770 1.370 3.935 ;
        RECT 3.390 3.865 4.970 3.935 ;
        RECT 3.390 3.935 3.770 4.005 ;
        RECT 4.830 3.935 4.970 4.005 ;
        RECT 1.230 3.935 1.610 4.075 ;
        RECT 1.470 4.075 1.850 4.145 ;
        RECT 4.830 4.005 5.210 4.145 ;
        RECT 3.390 4.005 3.530 4.170 ;
        RECT 1.470 4.145 2.090 4.215 ;
        RECT 3.315 4.170 3.605 4.215 ;
        RECT 5.070 4.145 5.210 4.215 ;
        RECT 1.710 4.215 3.605 4.285 ;
        RECT 5.070 4.215 5.450 4.310 ;
        RECT 1.950 4.285 3.605 4.355 ;
        RECT 5.070 4.310 5.525 4.355 ;
        RECT 3.315 4.355 3.605 4.400 ;
        RECT 5.235 4.355 5.525 4.540 ;
        RECT 0.675 3.120 0.965 3.165 ;
        RECT 0.510 3.165 0.965 3.305 ;
        RECT 0.270 3.305 0.965 3.350 ;
        RECT 0.270 3.350 0.650 3.445 ;
        RECT 0.270 3.445 0.410 4.355 ;
        RECT 0.270 4.355 0.650 4.495 ;
        RECT 0.510 4.495 0.650 4.775 ;
        RECT 0.510 4.775 0.890 4.800 ;
        RECT 0.510 4.800 1.205 4.915 ;
        RECT 0.750 4.915 1.205 4.985 ;
        RECT 0.915 4.985 1.205 5.030 ;
        RECT 4.275 4.100 4.565 4.285 ;
        RECT 4.275 4.285 4.730 4.330 ;
        RECT 4.350 4.330 4.730 4.425 ;
        RECT 4.590 4.425 4.730 4.775 ;
        RECT 1.635 4.800 1.925 4.845 ;
        RECT 4.350 4.775 4.730 4.845 ;
        RECT 1.635 4.845 4.730 4.915 ;
        RECT 1.635 4.915 4.490 4.985 ;
        RECT 1.635 4.985 1.925 5.030 ;
  END
END dr_platch_1
END LIBRARY
