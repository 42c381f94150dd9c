VERSION 5.8 ;
DESIGN block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 13440 16280 ) ;

# an N row under an FS row, which share VPWR only
ROW ROW_0 woks3v3 1920 4070 N DO 20 BY 1 STEP 480 0 ;
ROW ROW_1 woks3v3 1920 8140 FS DO 20 BY 1 STEP 480 0 ;

COMPONENTS 14 ;
    - tap_0_left TAP + SOURCE DIST + FIXED ( 1920 4070 ) N ;
    - u0 INV_1 + PLACED ( 4320 4070 ) N ;
    - fill_0_8 FILL4 + SOURCE DIST + PLACED ( 5760 4070 ) N ;
    - fill_0_12 FILL1 + SOURCE DIST + PLACED ( 7680 4070 ) N ;
    - fill_0_13 FILL1 + SOURCE DIST + PLACED ( 8160 4070 ) N ;
    - fill_0_14 FILL1 + SOURCE DIST + PLACED ( 8640 4070 ) N ;
    - tap_0_right TAP + SOURCE DIST + FIXED ( 9120 4070 ) FN ;
    - tap_1_left TAP + SOURCE DIST + FIXED ( 1920 8140 ) FS ;
    - fill_1_5 FILL1 + SOURCE DIST + PLACED ( 4320 8140 ) FS ;
    - fill_1_6 FILL1 + SOURCE DIST + PLACED ( 4800 8140 ) FS ;
    - fill_1_7 FILL1 + SOURCE DIST + PLACED ( 5280 8140 ) FS ;
    - u1 INV_1 + PLACED ( 5760 8140 ) FS ;
    - fill_1_11 FILL4 + SOURCE DIST + PLACED ( 7200 8140 ) FS ;
    - tap_1_right TAP + SOURCE DIST + FIXED ( 9120 8140 ) S ;
END COMPONENTS

END DESIGN
