VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO lsup_x1
  CLASS CORE ;
  FOREIGN lsup_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.425 0.775 1.955 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.665 4.165 5.835 5.015 ;
    END
  END X
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.310 7.360 3.590 ;
    END
  END VDDL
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
      RECT 0.000 -0.085 7.360 0.085 ;
      RECT 0.000 2.635 0.475 2.805 ;
      RECT 0.000 5.355 7.360 5.525 ;
      RECT 0.135 0.085 0.305 0.745 ;
      RECT 0.135 4.690 0.305 5.355 ;
      RECT 0.475 2.635 1.310 2.830 ;
      RECT 0.495 2.660 0.825 2.830 ;
      RECT 0.605 1.405 0.775 1.735 ;
      RECT 0.980 1.805 1.310 1.975 ;
      RECT 0.980 2.635 1.310 3.285 ;
      RECT 0.980 3.115 1.310 3.285 ;
      RECT 1.060 1.785 1.230 1.975 ;
      RECT 1.525 0.915 1.695 1.205 ;
      RECT 1.525 0.955 1.695 1.285 ;
      RECT 1.985 -0.085 2.155 1.085 ;
      RECT 1.985 0.955 2.155 1.285 ;
      RECT 1.985 1.940 2.155 3.535 ;
      RECT 1.985 2.025 2.155 2.695 ;
      RECT 2.445 1.690 2.615 2.805 ;
      RECT 2.445 1.690 3.300 1.860 ;
      RECT 2.445 2.025 2.615 2.695 ;
      RECT 2.490 0.915 2.660 1.860 ;
      RECT 2.490 1.045 2.660 1.375 ;
      RECT 2.915 3.715 3.085 4.805 ;
      RECT 2.915 3.715 3.510 3.885 ;
      RECT 2.915 4.635 3.510 4.805 ;
      RECT 3.010 -0.085 3.180 0.485 ;
      RECT 3.010 0.415 3.180 1.425 ;
      RECT 3.130 1.610 3.300 1.940 ;
      RECT 3.260 3.715 3.590 3.885 ;
      RECT 3.260 4.175 3.590 4.345 ;
      RECT 3.260 4.635 3.590 4.805 ;
      RECT 3.340 4.175 4.580 4.345 ;
      RECT 3.340 4.635 3.510 5.525 ;
      RECT 3.470 0.415 3.640 1.425 ;
      RECT 3.470 0.915 3.640 1.615 ;
      RECT 3.880 3.180 4.050 3.510 ;
      RECT 3.880 3.260 4.050 3.535 ;
      RECT 4.330 1.435 4.660 1.605 ;
      RECT 4.330 3.745 4.660 3.915 ;
      RECT 4.410 1.435 4.580 1.955 ;
      RECT 4.410 2.650 4.580 4.345 ;
      RECT 4.410 2.650 5.965 2.820 ;
      RECT 4.755 4.135 4.925 4.465 ;
      RECT 5.015 0.915 5.185 2.095 ;
      RECT 5.015 1.845 5.185 2.175 ;
      RECT 5.085 3.140 5.255 3.810 ;
      RECT 5.085 3.180 5.255 4.065 ;
      RECT 5.085 3.895 5.725 4.065 ;
      RECT 5.085 4.590 5.255 4.920 ;
      RECT 5.085 4.670 5.255 5.525 ;
      RECT 5.475 1.395 5.805 1.565 ;
      RECT 5.555 1.395 6.255 1.565 ;
      RECT 5.555 3.895 5.725 4.840 ;
      RECT 5.555 4.590 5.725 4.920 ;
      RECT 5.625 1.845 5.795 2.175 ;
      RECT 5.715 2.650 6.045 2.820 ;
      RECT 6.025 3.140 6.195 3.810 ;
      RECT 6.045 4.590 6.215 4.920 ;
      RECT 6.045 4.670 6.215 5.525 ;
      RECT 6.085 1.395 6.255 2.095 ;
      RECT 6.085 1.845 6.255 2.175 ;
      RECT 6.220 2.650 6.550 2.820 ;
      RECT 6.265 0.835 6.435 1.165 ;
      RECT 6.300 2.650 6.715 2.820 ;
      RECT 6.530 3.100 6.700 3.430 ;
      RECT 6.530 3.180 6.700 4.840 ;
      RECT 6.530 4.590 6.700 4.920 ;
      RECT 6.545 1.445 6.715 2.820 ;
      RECT 6.545 1.845 6.715 2.175 ;
      RECT 6.885 2.635 7.360 2.805 ;
      RECT 7.055 0.085 7.225 0.745 ;
      RECT 7.055 4.690 7.225 5.355 ;
    LAYER met1 ;
      RECT 1.000 1.755 1.290 1.985 ;
      RECT 1.075 1.800 4.565 1.940 ;
      RECT 1.465 0.885 1.755 1.115 ;
      RECT 1.540 0.930 6.420 1.070 ;
      RECT 1.940 3.290 2.200 3.610 ;
      RECT 3.410 1.415 3.700 1.645 ;
      RECT 3.485 1.460 6.700 1.600 ;
      RECT 3.835 3.290 4.095 3.610 ;
      RECT 4.350 1.755 4.640 1.985 ;
      RECT 4.695 4.185 4.985 4.415 ;
      RECT 4.770 4.230 6.685 4.370 ;
      RECT 4.955 0.885 5.245 1.115 ;
      RECT 5.595 1.865 5.825 2.155 ;
      RECT 5.640 1.940 5.780 2.670 ;
      RECT 5.995 3.160 6.225 3.450 ;
      RECT 6.040 2.650 6.180 3.375 ;
      RECT 6.205 0.885 6.495 1.115 ;
      RECT 6.470 4.185 6.760 4.415 ;
      RECT 6.485 1.415 6.775 1.645 ;
  END
END lsup_x1

END LIBRARY
