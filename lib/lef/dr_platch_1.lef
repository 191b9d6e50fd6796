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
        RECT 2.405 0.780 2.575 0.860 ;
        RECT 2.405 0.860 2.615 1.030 ;
        RECT 2.405 1.030 2.575 1.110 ;
      LAYER met1 ;
        RECT 2.400 0.785 2.660 1.105 ;
    END
  END D_T
  PIN D_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.325 4.330 4.495 4.410 ;
        RECT 4.285 4.410 4.495 4.580 ;
        RECT 4.325 4.580 4.495 4.660 ;
      LAYER met1 ;
        RECT 4.240 4.335 4.500 4.655 ;
    END
  END D_F
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 2.885 0.780 3.055 0.860 ;
        RECT 2.885 0.860 3.075 0.930 ;
        RECT 3.845 0.850 4.015 0.930 ;
        RECT 2.885 0.930 4.015 1.100 ;
        RECT 2.885 1.100 3.055 1.110 ;
        RECT 3.845 1.100 4.015 1.180 ;
        RECT 2.885 4.260 3.055 4.340 ;
        RECT 3.845 4.330 4.015 4.340 ;
        RECT 2.885 4.340 4.015 4.510 ;
        RECT 3.825 4.510 4.015 4.580 ;
        RECT 2.885 4.510 3.055 4.590 ;
        RECT 3.845 4.580 4.015 4.660 ;
      LAYER met1 ;
        RECT 2.830 0.815 3.150 1.075 ;
        RECT 3.750 4.365 4.070 4.625 ;
    END
  END CLK
  PIN Q_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.085 0.280 4.255 0.610 ;
        RECT 5.285 0.780 5.455 1.800 ;
        RECT 4.565 2.110 4.735 2.440 ;
        RECT 2.645 1.630 2.815 3.670 ;
        RECT 1.925 3.570 2.095 4.100 ;
        RECT 1.925 4.330 2.095 4.410 ;
        RECT 1.925 4.410 2.155 4.580 ;
        RECT 1.925 4.580 2.095 4.660 ;
      LAYER met1 ;
        RECT 4.100 0.385 5.440 0.410 ;
        RECT 4.025 0.410 5.440 0.525 ;
        RECT 4.025 0.525 4.315 0.640 ;
        RECT 5.300 0.525 5.440 0.830 ;
        RECT 5.225 0.830 5.515 1.060 ;
        RECT 2.585 1.600 2.875 1.715 ;
        RECT 2.585 1.715 3.760 1.830 ;
        RECT 5.225 1.600 5.515 1.830 ;
        RECT 2.660 1.830 3.760 1.855 ;
        RECT 5.300 1.830 5.440 2.065 ;
        RECT 4.580 2.065 5.440 2.090 ;
        RECT 3.620 1.855 3.760 2.135 ;
        RECT 4.505 2.090 5.440 2.135 ;
        RECT 3.620 2.135 5.440 2.205 ;
        RECT 3.620 2.205 4.795 2.275 ;
        RECT 4.505 2.275 4.795 2.320 ;
        RECT 1.865 3.540 2.155 3.585 ;
        RECT 2.585 3.470 2.875 3.585 ;
        RECT 1.865 3.585 2.875 3.700 ;
        RECT 1.865 3.700 2.800 3.725 ;
        RECT 1.865 3.725 2.155 3.770 ;
        RECT 1.940 4.335 2.200 4.655 ;
    END
  END Q_T
  PIN Q_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.805 0.780 4.975 0.860 ;
        RECT 4.745 0.860 4.975 1.030 ;
        RECT 4.805 1.030 4.975 1.110 ;
        RECT 4.805 1.340 4.975 1.870 ;
        RECT 2.165 3.000 2.335 3.330 ;
        RECT 4.085 1.770 4.255 3.810 ;
        RECT 1.445 3.640 1.615 4.660 ;
        RECT 2.645 4.830 2.815 5.160 ;
      LAYER met1 ;
        RECT 4.700 0.785 4.960 1.105 ;
        RECT 4.745 1.670 5.035 1.715 ;
        RECT 4.100 1.715 5.035 1.740 ;
        RECT 4.025 1.740 5.035 1.855 ;
        RECT 4.745 1.855 5.035 1.900 ;
        RECT 4.025 1.855 4.315 1.970 ;
        RECT 2.105 3.120 2.395 3.165 ;
        RECT 2.105 3.165 3.280 3.235 ;
        RECT 1.460 3.235 3.280 3.305 ;
        RECT 1.460 3.305 2.395 3.350 ;
        RECT 1.460 3.350 2.320 3.375 ;
        RECT 3.140 3.305 3.280 3.585 ;
        RECT 1.460 3.375 1.600 3.610 ;
        RECT 3.140 3.585 4.240 3.610 ;
        RECT 3.140 3.610 4.315 3.725 ;
        RECT 1.385 3.610 1.675 3.840 ;
        RECT 4.025 3.725 4.315 3.840 ;
        RECT 1.385 4.380 1.675 4.610 ;
        RECT 1.460 4.610 1.600 4.915 ;
        RECT 2.585 4.800 2.875 4.915 ;
        RECT 1.460 4.915 2.875 5.030 ;
        RECT 1.460 5.030 2.800 5.055 ;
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
        RECT 0.245 0.280 0.415 0.610 ;
        RECT 1.685 0.280 1.855 0.610 ;
        RECT 3.125 0.280 3.295 0.610 ;
        RECT 0.000 -0.085 6.900 0.085 ;
        RECT 0.725 0.085 0.895 0.610 ;
        RECT 2.645 0.085 2.815 0.610 ;
        RECT 4.565 0.085 4.735 0.610 ;
        RECT 5.525 0.280 5.695 0.440 ;
        RECT 5.525 0.440 5.935 0.610 ;
        RECT 0.485 0.780 0.655 1.110 ;
        RECT 4.325 0.780 4.495 1.110 ;
        RECT 1.205 0.440 1.375 0.780 ;
        RECT 0.965 0.780 1.375 0.960 ;
        RECT 0.965 0.960 1.135 1.310 ;
        RECT 1.445 1.200 1.615 1.530 ;
        RECT 3.365 1.270 3.535 1.600 ;
        RECT 0.245 2.110 0.415 2.440 ;
        RECT 3.125 2.110 3.295 2.440 ;
        RECT 5.765 2.050 5.935 2.110 ;
        RECT 5.525 2.110 5.935 2.290 ;
        RECT 5.525 2.290 5.695 2.440 ;
        RECT 1.205 1.830 1.375 2.500 ;
        RECT 1.925 0.930 2.095 1.830 ;
        RECT 1.925 1.830 2.335 2.010 ;
        RECT 2.165 2.010 2.335 2.500 ;
        RECT 0.725 2.110 0.895 2.635 ;
        RECT 0.000 2.635 1.035 2.805 ;
        RECT 5.045 2.110 5.215 2.635 ;
        RECT 4.905 2.635 5.355 2.805 ;
        RECT 1.545 2.635 1.995 2.805 ;
        RECT 1.685 2.805 1.855 3.330 ;
        RECT 3.605 3.000 3.775 3.330 ;
        RECT 5.865 2.635 6.900 2.805 ;
        RECT 6.005 2.805 6.175 3.330 ;
        RECT 6.485 3.000 6.655 3.330 ;
        RECT 1.205 3.000 1.375 3.150 ;
        RECT 0.965 3.150 1.375 3.330 ;
        RECT 0.965 3.330 1.135 3.390 ;
        RECT 3.605 1.830 3.775 2.635 ;
        RECT 2.985 2.635 3.915 2.805 ;
        RECT 3.125 2.805 3.295 3.610 ;
        RECT 5.525 2.940 5.695 3.610 ;
        RECT 3.365 3.840 3.535 4.170 ;
        RECT 5.285 3.910 5.455 4.240 ;
        RECT 4.565 2.940 4.735 3.430 ;
        RECT 4.565 3.430 4.975 3.610 ;
        RECT 4.805 3.610 4.975 4.510 ;
        RECT 2.405 4.330 2.575 4.660 ;
        RECT 6.245 4.330 6.415 4.660 ;
        RECT 5.765 4.130 5.935 4.480 ;
        RECT 5.525 4.480 5.935 4.660 ;
        RECT 5.525 4.660 5.695 5.000 ;
        RECT 0.965 4.830 1.375 5.000 ;
        RECT 1.205 5.000 1.375 5.160 ;
        RECT 3.605 4.830 3.775 5.160 ;
        RECT 5.045 4.830 5.215 5.160 ;
        RECT 6.485 4.830 6.655 5.160 ;
        RECT 2.165 4.830 2.335 5.355 ;
        RECT 4.085 4.830 4.255 5.355 ;
        RECT 6.005 4.830 6.175 5.355 ;
        RECT 0.000 5.355 6.900 5.525 ;
      LAYER met1 ;
        RECT 0.260 0.385 1.360 0.410 ;
        RECT 0.185 0.410 1.435 0.525 ;
        RECT 0.185 0.525 0.475 0.640 ;
        RECT 1.145 0.525 1.435 0.640 ;
        RECT 1.625 0.410 1.915 0.455 ;
        RECT 3.065 0.410 3.355 0.455 ;
        RECT 1.625 0.455 3.520 0.595 ;
        RECT 1.625 0.595 1.915 0.640 ;
        RECT 3.065 0.595 3.520 0.640 ;
        RECT 1.700 0.640 1.840 0.805 ;
        RECT 0.500 0.805 1.840 0.830 ;
        RECT 3.380 0.640 3.520 0.875 ;
        RECT 4.265 0.830 4.555 0.875 ;
        RECT 0.425 0.830 1.840 0.900 ;
        RECT 0.425 0.900 2.155 0.945 ;
        RECT 3.380 0.875 4.555 1.015 ;
        RECT 0.425 0.945 0.715 1.060 ;
        RECT 4.265 1.015 4.555 1.060 ;
        RECT 1.700 0.945 2.155 1.085 ;
        RECT 1.865 1.085 2.155 1.130 ;
        RECT 5.705 0.410 5.995 0.640 ;
        RECT 1.385 1.250 1.675 1.295 ;
        RECT 5.780 0.640 5.920 1.295 ;
        RECT 1.385 1.295 3.520 1.320 ;
        RECT 1.385 1.320 3.595 1.365 ;
        RECT 4.820 1.295 5.920 1.365 ;
        RECT 1.385 1.365 5.920 1.435 ;
        RECT 1.385 1.435 1.675 1.480 ;
        RECT 3.305 1.435 4.960 1.505 ;
        RECT 3.305 1.505 3.595 1.550 ;
        RECT 5.780 1.435 5.920 2.020 ;
        RECT 5.705 2.020 5.995 2.250 ;
        RECT 0.905 1.110 1.195 1.340 ;
        RECT 0.905 1.340 1.120 1.365 ;
        RECT 0.260 1.365 1.120 1.505 ;
        RECT 0.260 1.505 0.400 2.090 ;
        RECT 0.185 2.090 0.475 2.320 ;
        RECT 1.145 1.950 1.435 1.995 ;
        RECT 1.145 1.995 3.280 2.090 ;
        RECT 1.145 2.090 3.355 2.135 ;
        RECT 1.145 2.135 1.435 2.180 ;
        RECT 3.065 2.135 3.355 2.320 ;
        RECT 3.545 3.120 3.835 3.305 ;
        RECT 5.465 3.260 5.755 3.305 ;
        RECT 3.545 3.305 5.755 3.350 ;
        RECT 3.620 3.350 5.755 3.445 ;
        RECT 5.465 3.445 5.755 3.490 ;
        RECT 6.425 3.120 6.715 3.350 ;
        RECT 6.500 3.350 6.640 3.935 ;
        RECT 5.780 3.935 6.640 4.075 ;
        RECT 5.780 4.075 5.995 4.100 ;
        RECT 5.705 4.100 5.995 4.330 ;
        RECT 0.905 3.190 1.195 3.420 ;
        RECT 3.305 3.890 3.595 3.935 ;
        RECT 0.980 3.420 1.120 4.005 ;
        RECT 1.940 3.935 3.595 4.005 ;
        RECT 5.225 3.960 5.515 4.005 ;
        RECT 0.980 4.005 5.515 4.075 ;
        RECT 3.305 4.075 5.515 4.120 ;
        RECT 0.980 4.075 2.080 4.145 ;
        RECT 3.380 4.120 5.515 4.145 ;
        RECT 5.225 4.145 5.515 4.190 ;
        RECT 0.980 4.145 1.120 4.800 ;
        RECT 0.905 4.800 1.195 5.030 ;
        RECT 4.745 4.310 5.035 4.355 ;
        RECT 2.345 4.380 2.635 4.425 ;
        RECT 4.745 4.355 5.200 4.495 ;
        RECT 6.185 4.380 6.475 4.495 ;
        RECT 4.745 4.495 6.475 4.540 ;
        RECT 2.345 4.425 3.520 4.565 ;
        RECT 2.345 4.565 2.635 4.610 ;
        RECT 5.060 4.540 6.475 4.610 ;
        RECT 5.060 4.610 6.400 4.635 ;
        RECT 3.380 4.565 3.520 4.800 ;
        RECT 5.060 4.635 5.200 4.800 ;
        RECT 3.380 4.800 3.835 4.845 ;
        RECT 4.985 4.800 5.275 4.845 ;
        RECT 3.380 4.845 5.275 4.985 ;
        RECT 3.545 4.985 3.835 5.030 ;
        RECT 4.985 4.985 5.275 5.030 ;
        RECT 5.465 4.800 5.755 4.915 ;
        RECT 6.425 4.800 6.715 4.915 ;
        RECT 5.465 4.915 6.715 5.030 ;
        RECT 5.540 5.030 6.640 5.055 ;
  END
END dr_platch_1
END LIBRARY
