VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN equivalent ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 6440 5440 ) ;
ROW ROW_0 unithd 0 0 N DO 14 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 0 2720 FS DO 14 BY 1 STEP 460 0 ;
ROW ROW_2 unithddbl 0 0 N DO 14 BY 1 STEP 460 0 ;
COMPONENTS 5 ;
    - tap_0 tap_dw + SOURCE DIST + FIXED ( 0 0 ) N ;
    - u_low inv_lv_x1 + FIXED ( 460 0 ) N ;
    - tap_2 tap_dw + SOURCE DIST + FIXED ( 5060 0 ) N ;
    - tap_1 tap_dw + SOURCE DIST + FIXED ( 0 2720 ) FS ;
    - u_kit sky130_fd_sc_hd__inv_1 + PLACED ( 5060 2720 ) FS ;
END COMPONENTS
NETS 1 ;
    - low_out ( u_low Y ) ( u_kit A ) + USE SIGNAL ;
END NETS
END DESIGN
