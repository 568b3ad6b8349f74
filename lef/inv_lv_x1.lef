VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO inv_lv_x1
  CLASS CORE ;
  FOREIGN inv_lv_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.425 1.695 1.955 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.425 2.615 2.295 ;
    END
  END Y
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.310 4.600 3.590 ;
    END
  END VDDL
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 4.600 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
        RECT 0.000 5.200 4.600 5.680 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 4.600 0.085 ;
      RECT 0.000 2.635 0.475 2.805 ;
      RECT 0.000 5.355 4.600 5.525 ;
      RECT 0.135 0.085 0.305 0.745 ;
      RECT 0.135 4.690 0.305 5.355 ;
      RECT 1.985 0.085 2.155 1.440 ;
      RECT 1.985 1.940 2.155 3.535 ;
      RECT 2.905 0.085 3.075 1.440 ;
      RECT 4.125 2.635 4.600 2.805 ;
      RECT 4.295 0.085 4.465 0.745 ;
      RECT 4.295 4.690 4.465 5.355 ;
    LAYER met1 ;
      RECT 1.940 3.290 2.200 3.610 ;
  END
END inv_lv_x1

END LIBRARY
