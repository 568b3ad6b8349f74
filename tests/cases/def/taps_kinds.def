VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_kinds ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20700 5440 ) ;
ROW ROW_0 unithd 0 0 N DO 45 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 0 2720 FS DO 45 BY 1 STEP 460 0 ;
COMPONENTS 5 ;
    - tap_0 tap_dw + FIXED ( 0 0 ) N ;
    - tap_1 tap_dw + FIXED ( 0 2720 ) FS ;
    - u_fill sky130_fd_sc_hd__fill_1 + PLACED ( 20240 0 ) N ;
    - u_decap sky130_fd_sc_hd__decap_3 + PLACED ( 19320 2720 ) FS ;
    - u_kit_tap sky130_fd_sc_hd__tapvpwrvgnd_1 + PLACED ( 17940 0 ) N ;
END COMPONENTS
NETS 0 ;
END NETS
END DESIGN
