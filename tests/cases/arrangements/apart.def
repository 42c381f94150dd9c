VERSION 5.8 ;
DESIGN block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 13440 20350 ) ;

ROW ROW_0 woks3v3 1920 4070 FS DO 20 BY 1 STEP 480 0 ;
ROW ROW_1 woks3v3 1920 8140 N DO 20 BY 1 STEP 480 0 ;
ROW ROW_2 woks3v3 1920 12210 FS DO 20 BY 1 STEP 480 0 ;

# u0 ends one site to the left of u2 across VGND
COMPONENTS 21 ;
    - tap_0_left TAP + SOURCE DIST + FIXED ( 1920 4070 ) FS ;
    - u0 INV_1 + PLACED ( 4320 4070 ) FS ;
    - fill_0_8 FILL4 + SOURCE DIST + PLACED ( 5760 4070 ) FS ;
    - fill_0_12 FILL1 + SOURCE DIST + PLACED ( 7680 4070 ) FS ;
    - fill_0_13 FILL1 + SOURCE DIST + PLACED ( 8160 4070 ) FS ;
    - fill_0_14 FILL1 + SOURCE DIST + PLACED ( 8640 4070 ) FS ;
    - tap_0_right TAP + SOURCE DIST + FIXED ( 9120 4070 ) S ;
    - tap_1_left TAP + SOURCE DIST + FIXED ( 1920 8140 ) N ;
    - fill_1_5 FILL4 + SOURCE DIST + PLACED ( 4320 8140 ) N ;
    - u2 INV_1 + PLACED ( 6240 8140 ) N ;
    - fill_1_12 FILL1 + SOURCE DIST + PLACED ( 7680 8140 ) N ;
    - fill_1_13 FILL1 + SOURCE DIST + PLACED ( 8160 8140 ) N ;
    - fill_1_14 FILL1 + SOURCE DIST + PLACED ( 8640 8140 ) N ;
    - tap_1_right TAP + SOURCE DIST + FIXED ( 9120 8140 ) FN ;
    - tap_2_left TAP + SOURCE DIST + FIXED ( 1920 12210 ) FS ;
    - fill_2_5 FILL4 + SOURCE DIST + PLACED ( 4320 12210 ) FS ;
    - fill_2_9 FILL1 + SOURCE DIST + PLACED ( 6240 12210 ) FS ;
    - fill_2_10 FILL1 + SOURCE DIST + PLACED ( 6720 12210 ) FS ;
    - u3 INV_1 + PLACED ( 7200 12210 ) FS ;
    - fill_2_14 FILL1 + SOURCE DIST + PLACED ( 8640 12210 ) FS ;
    - tap_2_right TAP + SOURCE DIST + FIXED ( 9120 12210 ) S ;
END COMPONENTS

END DESIGN
