VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN origin ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 8970 8160 ) ;
ROW ROW_0 unithd 2530 2720 N DO 14 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 2530 5440 FS DO 14 BY 1 STEP 460 0 ;
ROW ROW_2 unithddbl 2530 2720 N DO 14 BY 1 STEP 460 0 ;
COMPONENTS 5 ;
    - tap_0 tap_dw + SOURCE DIST + FIXED ( 2530 2720 ) N ;
    - u_low inv_lv_x1 + FIXED ( 2990 2720 ) N ;
    - tap_2 tap_dw + SOURCE DIST + FIXED ( 7590 2720 ) N ;
    - tap_1 tap_dw + SOURCE DIST + FIXED ( 2530 5440 ) FS ;
    - u_kit sky130_fd_sc_hd__inv_1 + PLACED ( 7590 5440 ) FS ;
END COMPONENTS
NETS 1 ;
    - low_out ( u_low Y ) ( u_kit A ) + USE SIGNAL ;
END NETS
END DESIGN
