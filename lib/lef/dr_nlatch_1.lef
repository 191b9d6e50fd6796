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
        RECT 1.915 0.780 2.085 1.110 ;
    END
  END D_T
  PIN D_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.275 4.330 5.445 4.660 ;
    END
  END D_F
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 1.435 0.780 1.605 1.110 ;
        RECT 1.915 1.280 2.085 1.670 ;
        RECT 4.795 1.130 4.965 1.420 ;
        RECT 4.795 1.420 5.205 1.590 ;
        RECT 5.035 1.590 5.205 2.290 ;
        RECT 3.595 2.120 3.765 3.320 ;
        RECT 5.275 3.770 5.445 4.160 ;
        RECT 2.155 3.150 2.325 3.850 ;
        RECT 2.155 3.850 2.565 4.020 ;
        RECT 2.395 4.020 2.565 4.310 ;
        RECT 5.755 4.330 5.925 4.660 ;
      LAYER met1 ;
        RECT 1.375 0.830 1.665 1.060 ;
        RECT 2.410 1.085 4.950 1.110 ;
        RECT 1.450 1.060 1.665 1.155 ;
        RECT 2.410 1.110 5.025 1.155 ;
        RECT 1.450 1.155 5.025 1.225 ;
        RECT 1.450 1.225 2.550 1.295 ;
        RECT 4.735 1.225 5.025 1.340 ;
        RECT 1.855 1.295 2.145 1.480 ;
        RECT 3.610 2.065 5.190 2.090 ;
        RECT 3.535 2.090 5.265 2.205 ;
        RECT 3.535 2.205 3.825 2.320 ;
        RECT 4.975 2.205 5.265 2.320 ;
        RECT 2.095 3.120 2.385 3.235 ;
        RECT 3.535 3.120 3.825 3.235 ;
        RECT 2.095 3.235 3.825 3.350 ;
        RECT 2.170 3.350 3.750 3.375 ;
        RECT 5.215 3.960 5.505 4.145 ;
        RECT 2.335 4.100 2.625 4.215 ;
        RECT 4.810 4.145 5.910 4.215 ;
        RECT 2.335 4.215 5.910 4.285 ;
        RECT 2.335 4.285 4.950 4.330 ;
        RECT 2.410 4.330 4.950 4.355 ;
        RECT 5.695 4.285 5.910 4.380 ;
        RECT 5.695 4.380 5.985 4.610 ;
    END
  END CLK
  PIN Q_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.075 0.280 4.245 0.610 ;
        RECT 5.275 0.780 5.445 1.110 ;
        RECT 3.355 1.410 3.525 1.770 ;
        RECT 4.315 1.420 4.485 1.770 ;
        RECT 3.355 1.770 4.725 1.940 ;
        RECT 4.555 1.940 4.725 2.500 ;
        RECT 3.355 3.840 3.525 4.170 ;
      LAYER met1 ;
        RECT 4.090 0.385 5.430 0.410 ;
        RECT 4.015 0.410 5.430 0.525 ;
        RECT 4.015 0.525 4.305 0.640 ;
        RECT 5.290 0.525 5.430 0.830 ;
        RECT 5.215 0.830 5.505 1.060 ;
        RECT 4.255 1.390 4.545 1.505 ;
        RECT 5.290 1.060 5.430 1.505 ;
        RECT 4.255 1.505 5.430 1.620 ;
        RECT 4.330 1.620 5.430 1.645 ;
    END
  END Q_T
  PIN Q_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.835 1.270 4.005 1.600 ;
        RECT 2.635 2.940 2.805 3.500 ;
        RECT 2.635 3.500 4.005 3.670 ;
        RECT 2.875 3.670 3.045 4.020 ;
        RECT 3.835 3.670 4.005 4.030 ;
        RECT 1.915 4.330 2.085 4.660 ;
        RECT 3.115 4.830 3.285 5.160 ;
      LAYER met1 ;
        RECT 1.930 3.795 3.030 3.820 ;
        RECT 1.930 3.820 3.105 3.935 ;
        RECT 2.815 3.935 3.105 4.050 ;
        RECT 1.930 3.935 2.070 4.380 ;
        RECT 1.855 4.380 2.145 4.610 ;
        RECT 1.930 4.610 2.070 4.915 ;
        RECT 3.055 4.800 3.345 4.915 ;
        RECT 1.930 4.915 3.345 5.030 ;
        RECT 1.930 5.030 3.270 5.055 ;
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
        RECT 5.515 0.280 5.685 0.440 ;
        RECT 5.515 0.440 5.925 0.610 ;
        RECT 0.955 0.780 1.125 1.110 ;
        RECT 4.555 0.720 4.725 0.780 ;
        RECT 4.315 0.780 4.725 0.960 ;
        RECT 4.315 0.960 4.485 1.110 ;
        RECT 0.475 0.920 0.645 1.000 ;
        RECT 0.235 1.000 0.645 1.250 ;
        RECT 0.235 1.250 0.405 1.310 ;
        RECT 3.355 0.850 3.525 0.930 ;
        RECT 2.875 0.930 3.525 1.100 ;
        RECT 3.355 1.100 3.525 1.180 ;
        RECT 2.875 1.100 3.045 1.590 ;
        RECT 2.155 0.280 2.325 0.440 ;
        RECT 2.155 0.440 2.565 0.610 ;
        RECT 2.395 0.610 2.565 1.770 ;
        RECT 2.395 1.770 2.805 1.940 ;
        RECT 2.635 1.940 2.805 2.290 ;
        RECT 0.715 1.420 0.885 1.770 ;
        RECT 0.235 1.770 0.885 1.940 ;
        RECT 0.235 1.940 0.405 2.440 ;
        RECT 1.675 2.110 1.845 2.440 ;
        RECT 3.115 2.110 3.285 2.440 ;
        RECT 0.715 2.110 0.885 2.635 ;
        RECT 0.000 2.635 1.025 2.805 ;
        RECT 2.155 2.110 2.325 2.635 ;
        RECT 1.775 2.635 2.465 2.805 ;
        RECT 4.075 2.110 4.245 2.635 ;
        RECT 3.935 2.635 4.385 2.805 ;
        RECT 1.435 1.410 1.605 1.490 ;
        RECT 1.195 1.490 1.605 1.740 ;
        RECT 1.195 1.740 1.365 2.635 ;
        RECT 1.195 2.635 1.605 2.805 ;
        RECT 1.435 2.805 1.605 3.320 ;
        RECT 2.975 2.635 3.425 2.805 ;
        RECT 3.115 2.805 3.285 3.330 ;
        RECT 4.075 3.000 4.245 3.330 ;
        RECT 4.895 2.635 5.585 2.805 ;
        RECT 5.035 2.805 5.205 3.330 ;
        RECT 5.515 3.000 5.685 3.330 ;
        RECT 6.335 2.635 7.360 2.805 ;
        RECT 6.475 2.805 6.645 3.330 ;
        RECT 6.955 3.000 7.125 3.500 ;
        RECT 6.475 3.500 7.125 3.670 ;
        RECT 6.475 3.670 6.645 4.020 ;
        RECT 5.755 2.120 5.925 2.635 ;
        RECT 5.755 2.635 6.165 2.805 ;
        RECT 5.995 2.805 6.165 3.700 ;
        RECT 5.755 3.700 6.165 3.950 ;
        RECT 5.755 3.950 5.925 4.030 ;
        RECT 6.955 4.130 7.125 4.190 ;
        RECT 6.715 4.190 7.125 4.440 ;
        RECT 6.715 4.440 6.885 4.520 ;
        RECT 3.835 4.260 4.005 4.340 ;
        RECT 4.315 3.850 4.485 4.340 ;
        RECT 3.835 4.340 4.485 4.510 ;
        RECT 3.835 4.510 4.005 4.590 ;
        RECT 6.235 4.330 6.405 4.660 ;
        RECT 2.875 4.330 3.045 4.480 ;
        RECT 2.635 4.480 3.045 4.660 ;
        RECT 2.635 4.660 2.805 4.720 ;
        RECT 1.435 4.830 1.845 5.000 ;
        RECT 1.675 5.000 1.845 5.160 ;
        RECT 4.075 4.830 4.245 5.160 ;
        RECT 4.555 3.150 4.725 3.500 ;
        RECT 4.555 3.500 4.965 3.670 ;
        RECT 4.795 3.670 4.965 4.830 ;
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
        RECT 2.335 0.690 2.625 0.805 ;
        RECT 4.495 0.690 4.785 0.805 ;
        RECT 2.335 0.805 4.785 0.920 ;
        RECT 2.410 0.920 4.710 0.945 ;
        RECT 0.175 0.410 0.465 0.640 ;
        RECT 0.250 0.640 0.390 0.805 ;
        RECT 0.250 0.805 0.870 0.830 ;
        RECT 0.250 0.830 1.185 0.945 ;
        RECT 0.730 0.945 1.185 1.060 ;
        RECT 0.730 1.060 0.870 1.390 ;
        RECT 0.655 1.390 0.945 1.620 ;
        RECT 0.175 1.110 0.465 1.340 ;
        RECT 0.250 1.340 0.390 1.995 ;
        RECT 0.250 1.995 1.830 2.090 ;
        RECT 0.250 2.090 1.905 2.135 ;
        RECT 2.575 2.090 2.865 2.135 ;
        RECT 1.615 2.135 2.865 2.275 ;
        RECT 1.615 2.275 1.905 2.320 ;
        RECT 2.575 2.275 2.865 2.320 ;
        RECT 5.695 0.410 5.985 0.640 ;
        RECT 2.815 1.390 3.105 1.620 ;
        RECT 1.375 1.460 1.665 1.690 ;
        RECT 1.450 1.690 1.665 1.715 ;
        RECT 1.450 1.715 2.310 1.785 ;
        RECT 2.890 1.620 3.030 1.785 ;
        RECT 5.770 0.640 5.910 1.785 ;
        RECT 1.450 1.785 5.910 1.855 ;
        RECT 2.170 1.855 5.910 1.925 ;
        RECT 3.130 1.925 3.270 2.090 ;
        RECT 5.770 1.925 5.910 2.090 ;
        RECT 3.055 2.090 3.345 2.320 ;
        RECT 5.695 2.090 5.985 2.320 ;
        RECT 4.495 3.120 4.785 3.165 ;
        RECT 5.455 3.120 5.745 3.165 ;
        RECT 4.495 3.165 5.745 3.305 ;
        RECT 4.495 3.305 4.785 3.350 ;
        RECT 5.455 3.305 7.110 3.350 ;
        RECT 5.530 3.350 7.110 3.445 ;
        RECT 6.970 3.445 7.110 4.100 ;
        RECT 6.895 4.100 7.185 4.330 ;
        RECT 2.650 4.495 4.950 4.520 ;
        RECT 2.575 4.520 5.025 4.635 ;
        RECT 2.575 4.635 2.865 4.750 ;
        RECT 4.735 4.635 5.025 4.750 ;
        RECT 1.375 3.120 1.665 3.350 ;
        RECT 4.015 3.120 4.305 3.350 ;
        RECT 1.450 3.350 1.590 3.515 ;
        RECT 4.090 3.350 4.230 3.515 ;
        RECT 1.450 3.515 5.190 3.585 ;
        RECT 1.450 3.585 5.910 3.655 ;
        RECT 5.050 3.655 5.910 3.725 ;
        RECT 5.695 3.725 5.910 3.750 ;
        RECT 4.330 3.655 4.470 3.820 ;
        RECT 5.695 3.750 5.985 3.980 ;
        RECT 4.255 3.820 4.545 4.050 ;
        RECT 1.450 3.655 1.590 4.800 ;
        RECT 1.375 4.800 1.665 5.030 ;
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
