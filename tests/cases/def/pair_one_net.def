VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN pair_one_net ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 1380 2720 ) ;
ROW ROW_0 unithd 0 0 N DO 3 BY 1 STEP 460 0 ;
COMPONENTS 1 ;
    - u_pair pa_pair + PLACED ( 0 0 ) N ;
END COMPONENTS
NETS 1 ;
    - shared ( u_pair A ) ( u_pair B ) + USE SIGNAL ;
END NETS
END DESIGN
