VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN metal_one_net ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 2760 2720 ) ;
ROW ROW_0 unithd 0 0 N DO 6 BY 1 STEP 460 0 ;
COMPONENTS 2 ;
    - u_left pa_left + PLACED ( 0 0 ) N ;
    - u_right pa_right + PLACED ( 1380 0 ) N ;
END COMPONENTS
NETS 1 ;
    - joined ( u_left P ) ( u_right Q ) + USE SIGNAL ;
END NETS
END DESIGN
