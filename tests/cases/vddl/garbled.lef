VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO inv_lv_split
  CLASS CORE ;
  FOREIGN inv_lv_split ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.310 2.100 3.590 ;
        RECT 2.500 3.310 4.600 3.590 ;
    END
  END VDDL
END inv_lv_split

MACRO inv_lv_met1
  CLASS CORE ;
  FOREIGN inv_lv_met1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.310 4.600 3.590 ;
    END
  END VDDL
END inv_lv_met1

END LIBRARY
