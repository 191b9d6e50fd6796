# dr_nlatch_1
# Written by etsdr 0.1.0 (etsdr build) from the drawn layout.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dr_nlatch_1
  CLASS CORE ;
  FOREIGN dr_nlatch_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.820 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN D_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.105 1.275 7.715 1.445 ;
      LAYER met1 ;
        RECT 7.430 1.230 7.750 1.490 ;
    END
  END D_T
  PIN D_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.105 3.995 0.715 4.165 ;
      LAYER met1 ;
        RECT 0.070 3.950 0.390 4.210 ;
    END
  END D_F
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 1.825 0.935 2.195 1.105 ;
        RECT 6.625 0.845 6.955 0.935 ;
        RECT 6.465 0.935 6.955 1.015 ;
        RECT 6.465 1.015 6.875 1.105 ;
        RECT 3.745 1.275 4.075 1.445 ;
        RECT 3.745 3.995 4.075 4.165 ;
        RECT 5.625 4.335 5.995 4.505 ;
        RECT 0.945 4.335 1.355 4.425 ;
        RECT 0.865 4.425 1.355 4.505 ;
        RECT 0.865 4.505 1.195 4.595 ;
      LAYER met1 ;
        RECT 1.910 0.890 2.230 0.905 ;
        RECT 1.845 0.905 2.230 0.950 ;
        RECT 6.405 0.905 6.695 0.950 ;
        RECT 1.845 0.950 6.695 1.090 ;
        RECT 1.845 1.090 2.230 1.135 ;
        RECT 6.405 1.090 6.695 1.135 ;
        RECT 1.910 1.135 2.230 1.150 ;
        RECT 3.840 1.090 3.980 1.245 ;
        RECT 3.765 1.245 4.055 1.475 ;
        RECT 3.765 3.965 4.055 4.195 ;
        RECT 5.590 4.290 5.910 4.305 ;
        RECT 1.125 4.305 1.415 4.350 ;
        RECT 3.840 4.195 3.980 4.350 ;
        RECT 5.590 4.305 5.975 4.350 ;
        RECT 1.125 4.350 5.975 4.490 ;
        RECT 1.125 4.490 1.415 4.535 ;
        RECT 5.590 4.490 5.975 4.535 ;
        RECT 5.590 4.535 5.910 4.550 ;
    END
  END CLK
  PIN Q_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.185 0.255 1.355 0.935 ;
        RECT 0.385 0.935 1.355 1.105 ;
        RECT 1.665 1.615 1.835 2.500 ;
        RECT 6.945 1.955 7.115 3.655 ;
        RECT 6.565 3.655 7.115 3.825 ;
        RECT 6.705 3.825 6.875 4.165 ;
      LAYER met1 ;
        RECT 1.125 0.905 1.415 0.950 ;
        RECT 1.125 0.950 1.580 1.135 ;
        RECT 1.440 1.135 1.580 1.290 ;
        RECT 1.440 1.290 1.820 1.430 ;
        RECT 1.680 1.430 1.820 1.585 ;
        RECT 1.605 1.585 1.895 1.815 ;
        RECT 1.680 1.815 1.820 1.970 ;
        RECT 6.885 1.925 7.175 1.970 ;
        RECT 1.680 1.970 7.175 2.110 ;
        RECT 6.885 2.110 7.175 2.155 ;
        RECT 6.540 3.580 6.800 3.900 ;
    END
  END Q_T
  PIN Q_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.945 1.275 1.115 1.615 ;
        RECT 0.705 1.615 1.255 1.785 ;
        RECT 0.705 1.785 0.875 3.485 ;
        RECT 5.985 2.940 6.155 3.825 ;
        RECT 6.465 4.335 7.435 4.505 ;
        RECT 6.465 4.505 6.635 5.185 ;
      LAYER met1 ;
        RECT 1.020 1.540 1.280 1.860 ;
        RECT 0.645 3.285 0.935 3.330 ;
        RECT 0.645 3.330 6.140 3.470 ;
        RECT 0.645 3.470 0.935 3.515 ;
        RECT 6.000 3.470 6.140 3.625 ;
        RECT 5.925 3.625 6.215 3.855 ;
        RECT 6.000 3.855 6.140 4.010 ;
        RECT 6.000 4.010 6.380 4.150 ;
        RECT 6.240 4.150 6.380 4.305 ;
        RECT 6.240 4.305 6.695 4.490 ;
        RECT 6.405 4.490 6.695 4.535 ;
    END
  END Q_F
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 7.820 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.820 0.240 ;
        RECT 0.000 5.200 7.820 5.680 ;
    END
  END VGND
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 7.820 0.085 ;
        RECT 0.705 0.085 0.875 0.610 ;
        RECT 2.145 0.085 2.315 0.610 ;
        RECT 4.545 0.085 4.715 0.610 ;
        RECT 5.505 0.085 5.675 0.610 ;
        RECT 0.225 0.255 0.395 0.765 ;
        RECT 5.025 0.255 5.195 0.765 ;
        RECT 5.985 0.255 6.635 0.425 ;
        RECT 6.465 0.425 6.635 0.610 ;
        RECT 5.985 0.425 6.155 0.765 ;
        RECT 7.425 0.255 7.595 0.765 ;
        RECT 2.625 0.255 3.035 0.610 ;
        RECT 2.865 0.610 3.035 1.785 ;
        RECT 3.345 0.595 4.235 0.720 ;
        RECT 3.265 0.720 4.235 0.765 ;
        RECT 3.265 0.765 3.595 0.890 ;
        RECT 4.065 0.765 4.235 0.935 ;
        RECT 4.065 0.935 5.515 1.105 ;
        RECT 5.265 1.105 5.435 1.785 ;
        RECT 1.345 1.275 2.315 1.445 ;
        RECT 2.145 1.445 2.315 1.470 ;
        RECT 2.145 1.470 2.555 1.785 ;
        RECT 2.385 1.785 2.555 1.800 ;
        RECT 3.345 1.275 3.515 1.615 ;
        RECT 4.305 1.275 4.475 1.615 ;
        RECT 3.345 1.615 4.475 1.785 ;
        RECT 4.305 1.785 4.475 1.800 ;
        RECT 3.585 1.785 3.755 2.465 ;
        RECT 4.705 1.550 5.035 1.720 ;
        RECT 4.785 1.720 4.955 2.110 ;
        RECT 4.545 2.110 4.955 2.465 ;
        RECT 1.185 2.110 1.355 2.635 ;
        RECT 1.045 2.635 1.495 2.805 ;
        RECT 2.625 2.110 2.795 2.635 ;
        RECT 4.065 2.110 4.235 2.635 ;
        RECT 2.005 2.635 5.815 2.805 ;
        RECT 3.585 2.805 3.755 3.330 ;
        RECT 5.025 2.805 5.195 3.330 ;
        RECT 6.325 2.635 6.775 2.805 ;
        RECT 6.465 2.805 6.635 3.330 ;
        RECT 0.225 1.955 0.395 3.485 ;
        RECT 7.425 1.955 7.595 3.485 ;
        RECT 2.865 2.975 3.275 3.330 ;
        RECT 2.865 3.330 3.035 3.720 ;
        RECT 2.785 3.720 3.115 3.890 ;
        RECT 3.345 3.640 3.515 3.655 ;
        RECT 4.065 2.975 4.235 3.655 ;
        RECT 3.345 3.655 4.475 3.825 ;
        RECT 3.345 3.825 3.515 4.165 ;
        RECT 4.305 3.825 4.475 4.165 ;
        RECT 5.265 3.640 5.435 3.655 ;
        RECT 5.265 3.655 5.675 3.970 ;
        RECT 5.505 3.970 5.675 3.995 ;
        RECT 5.505 3.995 6.475 4.165 ;
        RECT 2.385 3.655 2.555 4.335 ;
        RECT 2.305 4.335 3.755 4.505 ;
        RECT 3.585 4.505 3.755 4.675 ;
        RECT 4.225 4.550 4.555 4.675 ;
        RECT 3.585 4.675 4.555 4.720 ;
        RECT 3.585 4.720 4.475 4.845 ;
        RECT 0.225 4.675 0.395 5.185 ;
        RECT 1.185 4.830 1.355 5.015 ;
        RECT 1.665 4.675 1.835 5.015 ;
        RECT 1.185 5.015 1.835 5.185 ;
        RECT 2.625 4.675 2.795 5.185 ;
        RECT 4.785 3.655 4.955 4.830 ;
        RECT 4.785 4.830 5.195 5.185 ;
        RECT 7.425 4.675 7.595 5.185 ;
        RECT 2.145 4.830 2.315 5.355 ;
        RECT 3.105 4.830 3.275 5.355 ;
        RECT 5.505 4.830 5.675 5.355 ;
        RECT 6.945 4.830 7.115 5.355 ;
        RECT 0.000 5.355 7.820 5.525 ;
      LAYER met1 ;
        RECT 4.965 0.565 5.255 0.610 ;
        RECT 5.925 0.565 6.215 0.610 ;
        RECT 4.965 0.610 6.215 0.750 ;
        RECT 4.965 0.750 5.255 0.795 ;
        RECT 5.925 0.750 6.215 0.795 ;
        RECT 7.365 0.565 7.655 0.610 ;
        RECT 6.960 0.610 7.655 0.750 ;
        RECT 7.365 0.750 7.655 0.795 ;
        RECT 4.245 1.245 4.535 1.290 ;
        RECT 6.960 0.750 7.100 1.290 ;
        RECT 4.245 1.290 7.100 1.430 ;
        RECT 4.245 1.430 4.535 1.475 ;
        RECT 3.285 1.245 3.575 1.290 ;
        RECT 2.400 1.290 3.575 1.430 ;
        RECT 3.285 1.430 3.575 1.475 ;
        RECT 2.400 1.430 2.540 1.585 ;
        RECT 2.325 1.585 2.615 1.815 ;
        RECT 2.805 1.585 3.095 1.630 ;
        RECT 4.725 1.585 5.015 1.630 ;
        RECT 2.805 1.630 5.015 1.770 ;
        RECT 2.805 1.770 3.095 1.815 ;
        RECT 4.725 1.770 5.015 1.815 ;
        RECT 0.165 0.565 0.455 0.610 ;
        RECT 3.285 0.565 3.575 0.610 ;
        RECT 0.165 0.610 3.575 0.750 ;
        RECT 0.165 0.750 0.620 0.795 ;
        RECT 3.285 0.750 3.575 0.795 ;
        RECT 0.480 0.795 0.620 1.925 ;
        RECT 0.165 1.925 0.620 2.110 ;
        RECT 0.165 2.110 0.455 2.155 ;
        RECT 5.205 1.585 5.495 1.630 ;
        RECT 5.205 1.630 7.580 1.770 ;
        RECT 5.205 1.770 5.495 1.815 ;
        RECT 7.440 1.770 7.580 1.925 ;
        RECT 7.365 1.925 7.655 2.155 ;
        RECT 0.165 3.285 0.455 3.515 ;
        RECT 0.240 3.515 0.380 3.670 ;
        RECT 2.325 3.625 2.615 3.670 ;
        RECT 0.240 3.670 2.615 3.810 ;
        RECT 2.325 3.810 2.615 3.855 ;
        RECT 2.805 3.625 3.095 3.670 ;
        RECT 4.725 3.625 5.015 3.670 ;
        RECT 2.805 3.670 5.015 3.810 ;
        RECT 2.805 3.810 3.095 3.855 ;
        RECT 4.725 3.810 5.015 3.855 ;
        RECT 5.205 3.625 5.495 3.855 ;
        RECT 4.245 3.965 4.535 4.010 ;
        RECT 5.280 3.855 5.420 4.010 ;
        RECT 4.245 4.010 5.420 4.150 ;
        RECT 4.245 4.150 4.535 4.195 ;
        RECT 3.285 3.965 3.575 4.010 ;
        RECT 0.720 4.010 3.575 4.150 ;
        RECT 3.285 4.150 3.575 4.195 ;
        RECT 0.165 4.645 0.455 4.690 ;
        RECT 0.720 4.150 0.860 4.690 ;
        RECT 0.165 4.690 0.860 4.830 ;
        RECT 0.165 4.830 0.455 4.875 ;
        RECT 1.605 4.645 1.895 4.690 ;
        RECT 2.565 4.645 2.855 4.690 ;
        RECT 1.605 4.690 2.855 4.830 ;
        RECT 1.605 4.830 1.895 4.875 ;
        RECT 2.565 4.830 2.855 4.875 ;
        RECT 7.365 3.285 7.655 3.330 ;
        RECT 7.200 3.330 7.655 3.515 ;
        RECT 7.200 3.515 7.340 4.645 ;
        RECT 4.245 4.645 4.535 4.690 ;
        RECT 7.200 4.645 7.655 4.690 ;
        RECT 4.245 4.690 7.655 4.830 ;
        RECT 4.245 4.830 4.535 4.875 ;
        RECT 7.365 4.830 7.655 4.875 ;
  END
END dr_nlatch_1
END LIBRARY
