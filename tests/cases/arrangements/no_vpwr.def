VERSION 5.8 ;
DESIGN block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 13440 16280 ) ;

# an FS row under an N row, which share VGND only
ROW ROW_0 woks3v3 1920 4070 FS DO 20 BY 1 STEP 480 0 ;
ROW ROW_1 woks3v3 1920 8140 N DO 20 BY 1 STEP 480 0 ;

COMPONENTS 14 ;
    - tap_0_left TAP + SOURCE DIST + FIXED ( 1920 4070 ) FS ;
    - u0 INV_1 + PLACED ( 4320 4070 ) FS ;
    - fill_0_8 FILL4 + SOURCE DIST + PLACED ( 5760 4070 ) FS ;
    - fill_0_12 FILL1 + SOURCE DIST + PLACED ( 7680 4070 ) FS ;
    - fill_0_13 FILL1 + SOURCE DIST + PLACED ( 8160 4070 ) FS ;
    - fill_0_14 FILL1 + SOURCE DIST + PLACED ( 8640 4070 ) FS ;
    - tap_0_right TAP + SOURCE DIST + FIXED ( 9120 4070 ) S ;
    - tap_1_left TAP + SOURCE DIST + FIXED ( 1920 8140 ) N ;
    - fill_1_5 FILL1 + SOURCE DIST + PLACED ( 4320 8140 ) N ;
    - fill_1_6 FILL1 + SOURCE DIST + PLACED ( 4800 8140 ) N ;
    - fill_1_7 FILL1 + SOURCE DIST + PLACED ( 5280 8140 ) N ;
    - u1 INV_1 + PLACED ( 5760 8140 ) N ;
    - fill_1_11 FILL4 + SOURCE DIST + PLACED ( 7200 8140 ) N ;
    - tap_1_right TAP + SOURCE DIST + FIXED ( 9120 8140 ) FN ;
END COMPONENTS

END DESIGN
