VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_no_tap ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20700 5440 ) ;
ROW ROW_0 unithd 0 0 N DO 45 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 0 2720 FS DO 45 BY 1 STEP 460 0 ;
COMPONENTS 4 ;
    - tap_0 tap_dw + FIXED ( 0 0 ) N ;
    - u_near sky130_fd_sc_hd__inv_1 + PLACED ( 920 0 ) N ;
    - u_past sky130_fd_sc_hd__inv_1 + PLACED ( 15770 0 ) N ;
    - u_alone sky130_fd_sc_hd__inv_1 + PLACED ( 920 2720 ) FS ;
END COMPONENTS
NETS 0 ;
END NETS
END DESIGN
