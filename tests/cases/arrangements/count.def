VERSION 5.8 ;
DESIGN small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10080 12210 ) ;

ROW ROW_0 woks3v3 1920 4070 N DO 13 BY 1 STEP 480 0 ;

COMPONENTS 4 ;
    - tap_0_left TAP + SOURCE DIST + FIXED ( 1920 4070 ) N ;
    - u0 INV_1 + PLACED ( 4320 4070 ) N ;
    - tap_0_right TAP + SOURCE DIST + FIXED ( 5760 4070 ) FN ;
END COMPONENTS

END DESIGN
