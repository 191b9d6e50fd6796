# dr_nlatch_1
# Written by etsdr 0.1.0 (etsdr build) from the drawn layout.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dr_nlatch_1
  CLASS CORE ;
  FOREIGN dr_nlatch_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN D_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.915 0.780 2.085 0.860 ;
        RECT 1.915 0.860 2.155 1.030 ;
        RECT 1.915 1.030 2.085 1.110 ;
      LAYER met1 ;
        RECT 1.940 0.785 2.200 1.105 ;
    END
  END D_T
  PIN D_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.275 4.330 5.445 4.410 ;
        RECT 5.205 4.410 5.445 4.580 ;
        RECT 5.275 4.580 5.445 4.660 ;
      LAYER met1 ;
        RECT 5.160 4.335 5.420 4.655 ;
    END
  END D_F
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 1.435 0.850 1.605 0.930 ;
        RECT 1.435 0.930 1.695 1.100 ;
        RECT 1.435 1.100 1.605 1.180 ;
        RECT 4.795 0.930 6.405 1.100 ;
        RECT 4.795 1.100 4.965 1.600 ;
        RECT 1.915 1.340 2.085 1.670 ;
        RECT 3.595 2.120 3.765 3.320 ;
        RECT 5.275 3.770 5.445 4.100 ;
        RECT 2.395 3.840 2.565 4.340 ;
        RECT 0.955 4.340 2.565 4.510 ;
        RECT 5.755 4.260 5.925 4.340 ;
        RECT 5.665 4.340 5.925 4.510 ;
        RECT 5.755 4.510 5.925 4.590 ;
      LAYER met1 ;
        RECT 1.450 0.885 1.770 0.900 ;
        RECT 1.375 0.900 1.770 1.130 ;
        RECT 1.450 1.130 1.770 1.145 ;
        RECT 2.410 1.085 3.510 1.225 ;
        RECT 1.450 1.145 1.590 1.295 ;
        RECT 2.410 1.225 2.550 1.295 ;
        RECT 1.450 1.295 2.550 1.435 ;
        RECT 4.735 1.390 5.025 1.435 ;
        RECT 3.370 1.225 3.510 1.505 ;
        RECT 4.330 1.435 5.025 1.505 ;
        RECT 1.855 1.435 2.145 1.550 ;
        RECT 3.370 1.505 5.025 1.575 ;
        RECT 4.735 1.575 5.025 1.620 ;
        RECT 3.370 1.575 4.470 1.645 ;
        RECT 6.175 0.900 6.465 1.130 ;
        RECT 3.535 2.090 3.825 2.135 ;
        RECT 6.250 1.130 6.390 2.135 ;
        RECT 3.535 2.135 6.390 2.275 ;
        RECT 3.535 2.275 3.825 2.320 ;
        RECT 3.535 3.120 3.825 3.165 ;
        RECT 0.970 3.165 3.825 3.305 ;
        RECT 3.535 3.305 3.825 3.350 ;
        RECT 0.970 3.305 1.110 4.310 ;
        RECT 0.895 4.310 1.185 4.540 ;
        RECT 2.335 3.820 2.625 3.865 ;
        RECT 2.890 3.795 3.990 3.865 ;
        RECT 2.335 3.865 3.990 3.935 ;
        RECT 2.335 3.935 3.030 4.005 ;
        RECT 5.215 3.890 5.505 4.005 ;
        RECT 2.335 4.005 2.625 4.050 ;
        RECT 4.810 4.005 5.910 4.145 ;
        RECT 3.850 3.935 3.990 4.215 ;
        RECT 4.810 4.145 4.950 4.215 ;
        RECT 5.770 4.145 5.910 4.295 ;
        RECT 5.590 4.295 5.910 4.310 ;
        RECT 3.850 4.215 4.950 4.355 ;
        RECT 5.590 4.310 5.985 4.540 ;
        RECT 5.590 4.540 5.910 4.555 ;
    END
  END CLK
  PIN Q_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.075 0.280 4.245 0.610 ;
        RECT 3.355 1.410 3.525 1.700 ;
        RECT 3.355 1.700 4.245 1.770 ;
        RECT 3.355 1.770 4.725 1.840 ;
        RECT 5.275 1.270 5.445 1.840 ;
        RECT 3.355 1.840 5.445 1.870 ;
        RECT 4.075 1.870 5.445 1.940 ;
        RECT 4.555 1.940 5.445 2.010 ;
        RECT 4.555 2.010 4.725 2.500 ;
        RECT 3.355 4.120 3.525 4.130 ;
        RECT 3.355 4.130 3.535 4.300 ;
        RECT 3.355 4.300 3.525 4.450 ;
      LAYER met1 ;
        RECT 4.015 0.410 4.305 0.455 ;
        RECT 4.015 0.455 5.190 0.595 ;
        RECT 4.015 0.595 4.305 0.640 ;
        RECT 5.050 0.595 5.190 0.875 ;
        RECT 5.050 0.875 5.430 1.015 ;
        RECT 5.290 1.015 5.430 1.320 ;
        RECT 5.215 1.320 5.505 1.550 ;
        RECT 3.290 4.085 3.610 4.345 ;
    END
  END Q_T
  PIN Q_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.835 0.990 4.005 1.140 ;
        RECT 3.825 1.140 4.005 1.310 ;
        RECT 3.835 1.310 4.005 1.320 ;
        RECT 2.635 2.940 2.805 3.430 ;
        RECT 1.915 3.430 2.805 3.500 ;
        RECT 1.915 3.500 3.285 3.570 ;
        RECT 1.915 3.570 4.005 3.600 ;
        RECT 2.635 3.600 4.005 3.670 ;
        RECT 3.115 3.670 4.005 3.740 ;
        RECT 3.835 3.740 4.005 4.030 ;
        RECT 1.915 3.600 2.085 4.170 ;
        RECT 3.115 4.830 3.285 5.160 ;
      LAYER met1 ;
        RECT 3.750 1.095 4.070 1.355 ;
        RECT 1.855 3.890 2.145 4.120 ;
        RECT 1.930 4.120 2.070 4.425 ;
        RECT 1.930 4.425 2.310 4.565 ;
        RECT 2.170 4.565 2.310 4.845 ;
        RECT 3.055 4.800 3.345 4.845 ;
        RECT 2.170 4.845 3.345 4.985 ;
        RECT 3.055 4.985 3.345 5.030 ;
    END
  END Q_F
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 7.360 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.360 0.240 ;
        RECT 0.000 5.200 7.360 5.680 ;
    END
  END VGND
  OBS
      LAYER li1 ;
        RECT 0.235 0.280 0.405 0.610 ;
        RECT 1.195 0.280 1.365 0.610 ;
        RECT 3.115 0.280 3.285 0.610 ;
        RECT 0.000 -0.085 7.360 0.085 ;
        RECT 0.715 0.085 0.885 0.610 ;
        RECT 3.595 0.085 3.765 0.610 ;
        RECT 5.035 0.085 5.205 0.610 ;
        RECT 5.515 0.280 5.685 0.610 ;
        RECT 0.955 0.780 1.125 1.110 ;
        RECT 4.315 0.920 4.485 1.250 ;
        RECT 0.475 0.920 0.645 1.070 ;
        RECT 0.235 1.070 0.645 1.250 ;
        RECT 0.235 1.250 0.405 1.310 ;
        RECT 3.355 0.850 3.525 1.070 ;
        RECT 2.875 1.070 3.525 1.240 ;
        RECT 2.875 1.240 3.045 1.590 ;
        RECT 2.155 0.280 2.325 0.440 ;
        RECT 2.155 0.440 2.565 0.610 ;
        RECT 2.395 0.610 2.565 0.720 ;
        RECT 2.395 0.720 2.805 0.890 ;
        RECT 2.395 0.890 2.565 1.770 ;
        RECT 2.395 1.770 2.805 1.940 ;
        RECT 2.635 1.940 2.805 2.290 ;
        RECT 0.715 1.420 0.885 1.700 ;
        RECT 0.235 1.700 0.885 1.870 ;
        RECT 0.235 1.870 0.405 2.440 ;
        RECT 1.675 2.050 1.845 2.440 ;
        RECT 3.115 2.110 3.285 2.440 ;
        RECT 0.715 2.110 0.885 2.635 ;
        RECT 0.000 2.635 1.025 2.805 ;
        RECT 2.155 2.110 2.325 2.635 ;
        RECT 1.775 2.635 2.465 2.805 ;
        RECT 4.075 2.110 4.245 2.635 ;
        RECT 3.935 2.635 4.385 2.805 ;
        RECT 2.975 2.635 3.425 2.805 ;
        RECT 3.115 2.805 3.285 3.330 ;
        RECT 4.075 3.000 4.245 3.330 ;
        RECT 4.895 2.635 5.585 2.805 ;
        RECT 5.035 2.805 5.205 3.330 ;
        RECT 6.335 2.635 7.360 2.805 ;
        RECT 6.475 2.805 6.645 3.330 ;
        RECT 5.515 3.000 5.685 3.390 ;
        RECT 1.435 1.410 1.605 1.630 ;
        RECT 1.195 1.630 1.605 1.800 ;
        RECT 1.195 1.800 1.365 2.635 ;
        RECT 1.195 2.635 1.605 2.805 ;
        RECT 1.435 2.805 1.605 3.670 ;
        RECT 6.955 3.000 7.125 3.570 ;
        RECT 6.475 3.570 7.125 3.740 ;
        RECT 6.475 3.740 6.645 4.020 ;
        RECT 5.755 1.770 5.925 2.635 ;
        RECT 5.755 2.635 6.165 2.805 ;
        RECT 5.995 2.805 6.165 3.640 ;
        RECT 5.755 3.640 6.165 3.810 ;
        RECT 5.755 3.810 5.925 4.030 ;
        RECT 2.875 4.190 3.045 4.520 ;
        RECT 6.955 4.130 7.125 4.190 ;
        RECT 6.715 4.190 7.125 4.370 ;
        RECT 6.715 4.370 6.885 4.520 ;
        RECT 4.315 3.850 4.485 4.200 ;
        RECT 3.835 4.200 4.485 4.370 ;
        RECT 3.835 4.370 4.005 4.590 ;
        RECT 6.235 4.330 6.405 4.660 ;
        RECT 1.675 4.830 1.845 5.160 ;
        RECT 4.075 4.830 4.245 5.160 ;
        RECT 4.555 3.150 4.725 3.500 ;
        RECT 4.555 3.500 4.965 3.670 ;
        RECT 4.795 3.670 4.965 4.550 ;
        RECT 4.555 4.550 4.965 4.720 ;
        RECT 4.795 4.720 4.965 4.830 ;
        RECT 4.795 4.830 5.205 5.000 ;
        RECT 5.035 5.000 5.205 5.160 ;
        RECT 5.995 4.830 6.165 5.160 ;
        RECT 6.955 4.830 7.125 5.160 ;
        RECT 2.155 4.830 2.325 5.355 ;
        RECT 3.595 4.830 3.765 5.355 ;
        RECT 6.475 4.830 6.645 5.355 ;
        RECT 0.000 5.355 7.360 5.525 ;
      LAYER met1 ;
        RECT 1.210 0.385 3.270 0.410 ;
        RECT 1.135 0.410 3.345 0.525 ;
        RECT 1.135 0.525 1.425 0.640 ;
        RECT 3.055 0.525 3.345 0.640 ;
        RECT 2.575 0.690 2.865 0.805 ;
        RECT 2.575 0.805 4.710 0.920 ;
        RECT 2.650 0.920 4.710 0.945 ;
        RECT 4.255 0.945 4.710 1.155 ;
        RECT 4.255 1.155 4.545 1.200 ;
        RECT 0.175 0.410 0.465 0.640 ;
        RECT 0.250 0.640 0.390 0.805 ;
        RECT 0.250 0.805 0.870 0.830 ;
        RECT 0.250 0.830 1.185 0.945 ;
        RECT 0.730 0.945 1.185 1.060 ;
        RECT 0.730 1.060 0.870 1.390 ;
        RECT 0.655 1.390 0.945 1.620 ;
        RECT 0.175 1.110 0.465 1.340 ;
        RECT 0.250 1.340 0.390 1.995 ;
        RECT 0.250 1.995 2.310 2.065 ;
        RECT 0.250 2.065 2.790 2.090 ;
        RECT 0.250 2.090 2.865 2.135 ;
        RECT 2.170 2.135 2.865 2.205 ;
        RECT 1.615 2.135 1.905 2.250 ;
        RECT 2.575 2.205 2.865 2.320 ;
        RECT 5.455 0.410 5.745 0.455 ;
        RECT 5.455 0.455 5.910 0.640 ;
        RECT 2.815 1.390 3.105 1.620 ;
        RECT 1.375 1.600 1.665 1.715 ;
        RECT 2.815 1.620 3.030 1.715 ;
        RECT 5.770 0.640 5.910 1.740 ;
        RECT 1.375 1.715 3.030 1.785 ;
        RECT 5.695 1.740 5.985 1.785 ;
        RECT 1.375 1.785 5.985 1.830 ;
        RECT 1.450 1.830 5.985 1.855 ;
        RECT 2.890 1.855 5.985 1.925 ;
        RECT 5.695 1.925 5.985 1.970 ;
        RECT 3.130 1.925 3.270 2.090 ;
        RECT 3.055 2.090 3.345 2.320 ;
        RECT 4.495 3.120 4.785 3.235 ;
        RECT 4.495 3.235 5.190 3.305 ;
        RECT 5.455 3.190 5.745 3.305 ;
        RECT 4.495 3.305 7.110 3.350 ;
        RECT 4.570 3.350 7.110 3.375 ;
        RECT 5.050 3.375 7.110 3.445 ;
        RECT 6.970 3.445 7.110 4.100 ;
        RECT 6.895 4.100 7.185 4.330 ;
        RECT 2.815 4.240 3.105 4.285 ;
        RECT 2.650 4.285 3.105 4.495 ;
        RECT 2.650 4.495 4.710 4.520 ;
        RECT 2.650 4.520 4.785 4.635 ;
        RECT 4.495 4.635 4.785 4.750 ;
        RECT 4.015 3.120 4.305 3.350 ;
        RECT 1.375 3.470 1.665 3.515 ;
        RECT 4.090 3.350 4.230 3.515 ;
        RECT 1.375 3.515 4.470 3.585 ;
        RECT 1.375 3.585 5.910 3.610 ;
        RECT 1.375 3.610 5.985 3.655 ;
        RECT 1.375 3.655 1.665 3.700 ;
        RECT 4.330 3.655 5.985 3.725 ;
        RECT 4.330 3.725 4.545 3.820 ;
        RECT 5.695 3.725 5.985 3.840 ;
        RECT 4.255 3.820 4.545 4.050 ;
        RECT 1.450 3.700 1.590 4.800 ;
        RECT 1.450 4.800 1.905 4.985 ;
        RECT 1.615 4.985 1.905 5.030 ;
        RECT 6.415 3.820 6.705 4.050 ;
        RECT 6.490 4.050 6.630 4.380 ;
        RECT 6.175 4.380 6.630 4.495 ;
        RECT 6.175 4.495 7.110 4.610 ;
        RECT 6.490 4.610 7.110 4.635 ;
        RECT 6.970 4.635 7.110 4.800 ;
        RECT 6.895 4.800 7.185 5.030 ;
        RECT 4.015 4.800 4.305 4.915 ;
        RECT 5.935 4.800 6.225 4.915 ;
        RECT 4.015 4.915 6.225 5.030 ;
        RECT 4.090 5.030 6.150 5.055 ;
  END
END dr_nlatch_1
END LIBRARY
