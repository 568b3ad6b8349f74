VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO isolo_x1
  CLASS CORE ;
  FOREIGN isolo_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.425 2.615 1.615 ;
    END
  END A
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.285 0.425 4.455 1.615 ;
    END
  END SLEEP
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.425 1.695 1.615 ;
    END
  END X
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.310 5.060 3.590 ;
    END
  END VDDL
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.060 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
        RECT 0.000 5.200 5.060 5.680 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.060 0.085 ;
      RECT 0.000 2.635 0.475 2.805 ;
      RECT 0.000 5.355 5.060 5.525 ;
      RECT 0.135 0.085 0.305 0.745 ;
      RECT 0.135 4.690 0.305 5.355 ;
      RECT 0.985 1.610 1.315 1.780 ;
      RECT 1.065 -0.085 1.235 0.655 ;
      RECT 1.065 0.405 1.235 1.415 ;
      RECT 1.065 1.610 1.235 4.360 ;
      RECT 1.065 4.190 2.385 4.360 ;
      RECT 1.525 0.405 1.695 1.415 ;
      RECT 1.525 0.485 1.695 3.830 ;
      RECT 1.525 3.660 2.155 3.830 ;
      RECT 1.985 -0.085 2.155 0.655 ;
      RECT 1.985 0.405 2.155 1.415 ;
      RECT 1.985 2.060 2.155 2.390 ;
      RECT 1.985 3.580 2.155 3.910 ;
      RECT 2.135 1.610 2.465 1.780 ;
      RECT 2.135 4.190 2.465 4.360 ;
      RECT 2.215 1.610 2.615 1.780 ;
      RECT 2.445 0.425 2.615 1.780 ;
      RECT 2.445 2.060 2.615 2.390 ;
      RECT 2.445 2.140 2.615 3.830 ;
      RECT 2.445 3.580 2.615 3.910 ;
      RECT 2.905 0.405 3.075 1.415 ;
      RECT 2.905 0.485 3.075 2.310 ;
      RECT 2.905 2.060 3.075 2.390 ;
      RECT 2.905 3.580 3.075 3.910 ;
      RECT 2.905 3.660 3.595 3.830 ;
      RECT 3.345 4.020 3.675 4.190 ;
      RECT 3.425 0.405 3.595 1.415 ;
      RECT 3.425 0.485 3.595 3.830 ;
      RECT 3.425 2.420 3.595 2.750 ;
      RECT 3.425 4.020 3.995 4.190 ;
      RECT 3.825 1.610 3.995 1.940 ;
      RECT 3.825 1.610 3.995 4.190 ;
      RECT 3.825 1.610 4.455 1.780 ;
      RECT 3.885 -0.085 4.055 0.655 ;
      RECT 3.885 0.405 4.055 1.415 ;
      RECT 4.285 0.425 4.455 1.780 ;
      RECT 4.585 2.635 5.060 2.805 ;
      RECT 4.755 0.085 4.925 0.745 ;
      RECT 4.755 4.690 4.925 5.355 ;
    LAYER met1 ;
      RECT 1.005 2.110 1.295 2.340 ;
      RECT 1.035 2.110 3.105 2.340 ;
      RECT 1.925 2.110 2.215 2.340 ;
      RECT 2.400 3.290 2.660 3.610 ;
      RECT 2.845 2.110 3.135 2.340 ;
  END
END isolo_x1

END LIBRARY
