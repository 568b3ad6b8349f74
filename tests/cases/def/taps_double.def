VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_double ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20700 5440 ) ;
ROW ROW_0 unithd 0 0 N DO 45 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 0 2720 FS DO 45 BY 1 STEP 460 0 ;
COMPONENTS 3 ;
    - tap_0 tap_dw + FIXED ( 0 0 ) N ;
    - u_low inv_lv_x1 + FIXED ( 460 0 ) N ;
    - tap_2 tap_dw + FIXED ( 5060 0 ) N ;
END COMPONENTS
NETS 0 ;
END NETS
END DESIGN
