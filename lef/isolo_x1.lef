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
      RECT 0.985 1.475 1.315 1.645 ;
      RECT 1.065 -0.085 1.235 0.520 ;
      RECT 1.065 0.270 1.235 1.280 ;
      RECT 1.065 1.475 1.235 4.225 ;
      RECT 1.065 4.055 2.385 4.225 ;
      RECT 1.525 0.270 1.695 1.280 ;
      RECT 1.525 0.350 1.695 3.695 ;
      RECT 1.525 3.525 2.155 3.695 ;
      RECT 1.985 -0.085 2.155 0.520 ;
      RECT 1.985 0.270 2.155 1.280 ;
      RECT 1.985 1.925 2.155 2.255 ;
      RECT 1.985 3.445 2.155 3.775 ;
      RECT 2.135 1.475 2.465 1.645 ;
      RECT 2.135 4.055 2.465 4.225 ;
      RECT 2.215 1.475 2.615 1.645 ;
      RECT 2.445 0.425 2.615 1.645 ;
      RECT 2.445 1.925 2.615 2.255 ;
      RECT 2.445 2.005 2.615 3.695 ;
      RECT 2.445 3.445 2.615 3.775 ;
      RECT 2.905 0.270 3.075 1.280 ;
      RECT 2.905 0.350 3.075 2.175 ;
      RECT 2.905 1.925 3.075 2.255 ;
      RECT 2.905 3.445 3.075 3.775 ;
      RECT 2.905 3.525 3.595 3.695 ;
      RECT 3.345 3.885 3.675 4.055 ;
      RECT 3.425 0.270 3.595 1.280 ;
      RECT 3.425 0.350 3.595 3.695 ;
      RECT 3.425 2.285 3.595 2.615 ;
      RECT 3.425 3.885 3.995 4.055 ;
      RECT 3.825 1.475 3.995 1.805 ;
      RECT 3.825 1.475 3.995 4.055 ;
      RECT 3.825 1.475 4.455 1.645 ;
      RECT 3.885 -0.085 4.055 0.520 ;
      RECT 3.885 0.270 4.055 1.280 ;
      RECT 4.285 0.425 4.455 1.645 ;
      RECT 4.585 2.635 5.060 2.805 ;
      RECT 4.755 0.085 4.925 0.745 ;
      RECT 4.755 4.690 4.925 5.355 ;
    LAYER met1 ;
      RECT 1.005 1.975 1.295 2.205 ;
      RECT 1.035 1.975 3.105 2.205 ;
      RECT 1.925 1.975 2.215 2.205 ;
      RECT 2.400 3.290 2.660 3.610 ;
      RECT 2.845 1.975 3.135 2.205 ;
  END
END isolo_x1

END LIBRARY
