VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_within ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20700 2720 ) ;
ROW ROW_0 unithd 0 0 N DO 45 BY 1 STEP 460 0 ;
COMPONENTS 2 ;
    - tap tap_dw + FIXED ( 0 0 ) N ;
    - u_far sky130_fd_sc_hd__inv_1 + PLACED ( 14770 0 ) N ;
END COMPONENTS
NETS 0 ;
END NETS
END DESIGN
