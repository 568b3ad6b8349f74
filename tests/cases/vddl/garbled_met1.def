VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN vddl_garbled_met1 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 36800 16320 ) ;
ROW ROW_0 unithd 0 0 N DO 80 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 0 2720 FS DO 80 BY 1 STEP 460 0 ;
ROW ROW_2 unithd 0 5440 N DO 80 BY 1 STEP 460 0 ;
ROW ROW_3 unithd 0 8160 FS DO 80 BY 1 STEP 460 0 ;
ROW ROW_4 unithd 0 10880 N DO 80 BY 1 STEP 460 0 ;
ROW ROW_5 unithd 0 13600 FS DO 80 BY 1 STEP 460 0 ;
ROW PAIR_0 unithddbl 0 0 N DO 80 BY 1 STEP 460 0 ;
ROW PAIR_1 unithddbl 0 5440 FS DO 80 BY 1 STEP 460 0 ;
ROW PAIR_2 unithddbl 0 10880 N DO 80 BY 1 STEP 460 0 ;
TRACKS X 230 DO 80 STEP 460 LAYER li1 ;
TRACKS Y 170 DO 48 STEP 340 LAYER li1 ;
TRACKS X 170 DO 108 STEP 340 LAYER met1 ;
TRACKS Y 170 DO 48 STEP 340 LAYER met1 ;
TRACKS X 230 DO 80 STEP 460 LAYER met2 ;
TRACKS Y 230 DO 35 STEP 460 LAYER met2 ;
TRACKS X 340 DO 54 STEP 680 LAYER met3 ;
TRACKS Y 340 DO 24 STEP 680 LAYER met3 ;
TRACKS X 460 DO 40 STEP 920 LAYER met4 ;
TRACKS Y 460 DO 18 STEP 920 LAYER met4 ;
TRACKS X 1700 DO 11 STEP 3400 LAYER met5 ;
TRACKS Y 1700 DO 5 STEP 3400 LAYER met5 ;
COMPONENTS 1 ;
    - low_0 inv_lv_met1 + PLACED ( 4600 0 ) N ;
END COMPONENTS
END DESIGN
