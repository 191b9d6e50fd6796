# dr_platch_1
# Written by etsdr 0.1.0 (etsdr build) from the drawn layout.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dr_platch_1
  CLASS CORE ;
  FOREIGN dr_platch_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN D_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.505 1.270 0.675 1.600 ;
    END
  END D_T
  PIN D_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.505 3.840 0.675 4.170 ;
    END
  END D_F
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.985 1.060 1.155 1.390 ;
        RECT 3.865 1.130 4.035 1.460 ;
        RECT 3.865 3.980 4.035 4.310 ;
        RECT 0.985 4.050 1.155 4.380 ;
    END
  END CLK
  PIN Q_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.145 0.280 3.315 0.440 ;
        RECT 2.665 0.440 3.315 0.610 ;
        RECT 2.665 0.610 2.835 0.780 ;
        RECT 1.465 0.780 1.635 0.860 ;
        RECT 2.425 0.780 2.835 0.860 ;
        RECT 1.465 0.860 2.835 0.960 ;
        RECT 1.465 0.960 2.595 1.030 ;
        RECT 1.465 1.030 1.635 1.590 ;
        RECT 2.425 1.030 2.595 1.770 ;
        RECT 2.425 1.770 3.315 1.940 ;
        RECT 3.145 1.940 3.315 2.440 ;
        RECT 0.745 2.120 0.915 3.320 ;
        RECT 1.945 3.840 2.115 4.170 ;
        RECT 2.905 3.840 3.075 4.170 ;
    END
  END Q_T
  PIN Q_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.130 3.075 1.280 ;
        RECT 2.905 1.280 3.555 1.450 ;
        RECT 2.905 1.450 3.075 1.460 ;
        RECT 3.385 1.450 3.555 1.590 ;
        RECT 1.945 1.410 2.115 1.770 ;
        RECT 1.705 1.770 2.115 1.940 ;
        RECT 1.705 1.940 1.875 3.500 ;
        RECT 3.145 3.000 3.315 3.500 ;
        RECT 1.705 3.500 3.315 3.670 ;
        RECT 1.465 4.330 1.635 4.410 ;
        RECT 2.425 3.670 2.595 4.410 ;
        RECT 1.465 4.410 2.595 4.480 ;
        RECT 1.465 4.480 2.835 4.580 ;
        RECT 1.465 4.580 1.635 4.660 ;
        RECT 2.425 4.580 2.835 4.660 ;
        RECT 2.665 4.660 2.835 4.830 ;
        RECT 2.665 4.830 3.315 5.000 ;
        RECT 3.145 5.000 3.315 5.160 ;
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
        RECT 0.000 -0.085 5.980 0.085 ;
        RECT 2.185 0.085 2.355 0.610 ;
        RECT 3.625 0.085 3.795 0.610 ;
        RECT 5.065 0.085 5.235 0.610 ;
        RECT 5.545 0.280 5.715 0.610 ;
        RECT 1.225 0.280 1.395 0.440 ;
        RECT 0.985 0.440 1.395 0.610 ;
        RECT 0.985 0.610 1.155 0.890 ;
        RECT 3.385 0.780 3.555 0.790 ;
        RECT 4.105 0.280 4.275 0.790 ;
        RECT 3.385 0.790 4.275 0.960 ;
        RECT 3.385 0.960 3.555 1.110 ;
        RECT 5.305 0.780 5.475 0.860 ;
        RECT 5.065 0.860 5.475 1.030 ;
        RECT 5.305 1.030 5.475 1.110 ;
        RECT 4.345 1.130 4.515 1.460 ;
        RECT 4.825 1.200 4.995 1.280 ;
        RECT 4.825 1.280 5.715 1.450 ;
        RECT 4.825 1.450 4.995 1.530 ;
        RECT 1.225 2.110 1.395 2.440 ;
        RECT 2.185 2.110 2.355 2.440 ;
        RECT 5.545 2.110 5.715 2.440 ;
        RECT 0.265 1.830 0.435 2.500 ;
        RECT 4.585 1.770 4.755 2.500 ;
        RECT 1.225 3.000 1.395 3.330 ;
        RECT 2.185 3.000 2.355 3.330 ;
        RECT 5.065 2.110 5.235 2.635 ;
        RECT 4.925 2.635 5.980 2.805 ;
        RECT 5.065 2.805 5.235 3.330 ;
        RECT 5.545 3.000 5.715 3.330 ;
        RECT 0.265 2.940 0.435 3.610 ;
        RECT 2.665 2.110 2.835 2.635 ;
        RECT 4.105 1.830 4.275 2.635 ;
        RECT 2.045 2.635 4.415 2.805 ;
        RECT 2.665 2.805 2.835 3.330 ;
        RECT 4.105 2.805 4.275 3.610 ;
        RECT 4.585 2.940 4.755 3.670 ;
        RECT 4.825 3.910 4.995 3.990 ;
        RECT 4.825 3.990 5.715 4.160 ;
        RECT 4.825 4.160 4.995 4.240 ;
        RECT 4.345 3.980 4.515 4.310 ;
        RECT 5.305 4.330 5.475 4.410 ;
        RECT 5.065 4.410 5.475 4.580 ;
        RECT 5.305 4.580 5.475 4.660 ;
        RECT 0.985 4.550 1.155 4.830 ;
        RECT 0.985 4.830 1.395 5.000 ;
        RECT 1.225 5.000 1.395 5.160 ;
        RECT 3.385 4.330 3.555 4.480 ;
        RECT 3.385 4.480 4.275 4.650 ;
        RECT 3.385 4.650 3.555 4.660 ;
        RECT 4.105 4.650 4.275 5.160 ;
        RECT 5.545 4.830 5.715 5.160 ;
        RECT 2.185 4.830 2.355 5.355 ;
        RECT 3.625 4.830 3.795 5.355 ;
        RECT 5.065 4.830 5.235 5.355 ;
        RECT 0.000 5.355 5.980 5.525 ;
      LAYER met1 ;
        RECT 1.000 1.085 4.020 1.110 ;
        RECT 0.925 1.110 4.020 1.155 ;
        RECT 2.440 1.155 4.020 1.180 ;
        RECT 2.440 1.180 4.095 1.225 ;
        RECT 1.885 1.435 3.615 1.575 ;
        RECT 2.200 0.385 4.260 0.410 ;
        RECT 2.200 0.410 4.335 0.455 ;
        RECT 0.520 0.455 4.335 0.525 ;
        RECT 1.720 1.785 4.815 1.855 ;
        RECT 1.480 1.855 4.815 1.925 ;
        RECT 0.925 0.735 3.540 0.805 ;
        RECT 0.925 0.805 4.500 0.875 ;
        RECT 2.200 2.065 4.260 2.090 ;
        RECT 2.125 2.090 4.260 2.135 ;
        RECT 2.125 2.135 5.220 2.205 ;
        RECT 1.480 3.515 4.815 3.585 ;
        RECT 1.720 3.585 4.815 3.655 ;
        RECT 2.845 3.820 3.135 3.865 ;
        RECT 0.760 3.865 3.135 3.935 ;
        RECT 1.885 3.935 3.135 4.005 ;
        RECT 2.845 4.005 3.135 4.050 ;
        RECT 2.440 4.215 4.095 4.260 ;
        RECT 2.440 4.260 4.020 4.285 ;
        RECT 0.925 4.285 4.020 4.330 ;
        RECT 1.000 4.330 4.020 4.355 ;
        RECT 2.125 3.235 5.220 3.305 ;
        RECT 2.125 3.305 4.260 3.350 ;
        RECT 2.200 3.350 4.260 3.375 ;
        RECT 0.925 4.565 4.500 4.635 ;
        RECT 0.925 4.635 3.540 4.705 ;
        RECT 0.520 4.915 4.335 4.985 ;
        RECT 2.200 4.985 4.335 5.030 ;
        RECT 2.200 5.030 4.260 5.055 ;
        RECT 4.600 4.005 5.220 4.030 ;
        RECT 4.285 4.030 5.220 4.145 ;
        RECT 4.285 4.145 4.740 4.215 ;
        RECT 4.285 4.215 4.575 4.260 ;
        RECT 4.360 4.260 4.500 4.495 ;
        RECT 3.400 4.495 4.500 4.565 ;
        RECT 4.120 3.165 5.220 3.235 ;
        RECT 4.525 3.655 4.815 3.700 ;
        RECT 5.485 3.120 5.775 3.350 ;
        RECT 5.560 3.350 5.700 3.960 ;
        RECT 5.485 3.960 5.775 4.190 ;
        RECT 5.560 4.190 5.700 4.800 ;
        RECT 5.485 4.800 5.775 5.030 ;
        RECT 5.005 4.380 5.295 4.425 ;
        RECT 4.840 4.425 5.295 4.610 ;
        RECT 4.840 4.610 4.980 4.775 ;
        RECT 4.120 4.775 4.980 4.800 ;
        RECT 4.045 4.800 4.980 4.915 ;
        RECT 3.805 4.030 4.095 4.215 ;
        RECT 4.525 3.470 4.815 3.515 ;
        RECT 5.080 3.305 5.220 4.005 ;
        RECT 0.925 4.705 1.215 4.750 ;
        RECT 1.240 3.445 1.860 3.515 ;
        RECT 1.885 4.005 2.175 4.120 ;
        RECT 0.925 4.100 1.215 4.215 ;
        RECT 0.685 3.120 0.975 3.350 ;
        RECT 0.760 3.350 0.900 3.795 ;
        RECT 0.205 3.400 0.495 3.630 ;
        RECT 0.925 4.215 1.620 4.285 ;
        RECT 0.760 3.795 2.100 3.865 ;
        RECT 0.280 3.630 0.420 4.635 ;
        RECT 0.280 4.635 0.660 4.775 ;
        RECT 1.165 3.120 1.455 3.350 ;
        RECT 1.240 3.350 1.455 3.375 ;
        RECT 0.520 4.775 0.660 4.915 ;
        RECT 1.480 4.845 2.340 4.915 ;
        RECT 0.925 4.520 1.215 4.565 ;
        RECT 1.480 4.355 2.580 4.425 ;
        RECT 2.125 3.120 2.415 3.235 ;
        RECT 0.520 4.985 1.620 5.055 ;
        RECT 1.240 3.375 1.620 3.445 ;
        RECT 1.000 1.620 1.620 1.645 ;
        RECT 0.760 1.645 1.380 1.715 ;
        RECT 0.760 1.715 1.140 1.785 ;
        RECT 0.760 1.785 0.900 2.090 ;
        RECT 0.685 2.090 0.975 2.320 ;
        RECT 0.925 1.155 1.620 1.225 ;
        RECT 1.885 1.575 2.175 1.620 ;
        RECT 1.240 1.925 1.860 1.995 ;
        RECT 1.240 1.995 1.620 2.065 ;
        RECT 1.240 2.065 1.455 2.090 ;
        RECT 1.165 2.090 1.455 2.320 ;
        RECT 0.925 0.690 1.215 0.735 ;
        RECT 1.480 1.015 2.580 1.085 ;
        RECT 0.520 0.385 1.620 0.455 ;
        RECT 0.925 0.875 1.215 0.920 ;
        RECT 0.925 1.225 1.215 1.340 ;
        RECT 1.885 1.390 2.175 1.435 ;
        RECT 1.480 0.525 2.340 0.595 ;
        RECT 2.125 2.205 2.415 2.320 ;
        RECT 0.520 0.525 0.660 0.665 ;
        RECT 0.280 0.665 0.660 0.805 ;
        RECT 0.280 0.805 0.420 1.810 ;
        RECT 0.205 1.810 0.495 2.040 ;
        RECT 1.405 1.390 1.695 1.505 ;
        RECT 1.240 1.505 1.695 1.575 ;
        RECT 1.000 1.575 1.695 1.620 ;
        RECT 4.525 1.925 4.815 1.970 ;
        RECT 5.080 1.435 5.220 2.135 ;
        RECT 3.805 1.225 4.095 1.410 ;
        RECT 4.120 2.205 5.220 2.275 ;
        RECT 4.840 0.665 4.980 0.830 ;
        RECT 5.485 0.410 5.775 0.640 ;
        RECT 5.560 0.640 5.700 1.250 ;
        RECT 5.485 1.250 5.775 1.480 ;
        RECT 5.560 1.480 5.700 2.090 ;
        RECT 5.485 2.090 5.775 2.320 ;
        RECT 4.840 0.830 5.295 1.015 ;
        RECT 5.005 1.015 5.295 1.060 ;
        RECT 3.325 1.390 3.615 1.435 ;
        RECT 4.045 0.525 4.980 0.640 ;
        RECT 4.525 1.740 4.815 1.785 ;
        RECT 3.325 1.575 3.615 1.620 ;
        RECT 3.400 0.875 4.500 0.945 ;
        RECT 4.360 0.945 4.500 1.180 ;
        RECT 4.285 1.180 4.575 1.225 ;
        RECT 4.285 1.225 4.740 1.295 ;
        RECT 4.285 1.295 5.220 1.410 ;
        RECT 4.600 1.410 5.220 1.435 ;
        RECT 4.120 0.640 4.980 0.665 ;
  END
END dr_platch_1
END LIBRARY
