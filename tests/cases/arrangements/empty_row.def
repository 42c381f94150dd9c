VERSION 5.8 ;
DESIGN taps ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 66240 20350 ) ;

ROW ROW_0 woks3v3 1920 4070 FS DO 130 BY 1 STEP 480 0 ;
ROW ROW_1 woks3v3 1920 8140 N DO 130 BY 1 STEP 480 0 ;
ROW ROW_2 woks3v3 1920 12210 FS DO 130 BY 1 STEP 480 0 ;

# ROW_2 holds nothing
COMPONENTS 8 ;
    - tap_0_0 TAP + SOURCE DIST + FIXED ( 1920 4070 ) FS ;
    - u0 INV_1 + PLACED ( 4320 4070 ) FS ;
    - tap_0_1 TAP + SOURCE DIST + FIXED ( 32160 4070 ) FS ;
    - tap_0_2 TAP + SOURCE DIST + FIXED ( 61920 4070 ) FS ;
    - tap_1_0 TAP + SOURCE DIST + FIXED ( 1920 8140 ) N ;
    - u1 INV_1 + PLACED ( 5760 8140 ) N ;
    - tap_1_1 TAP + SOURCE DIST + FIXED ( 31680 8140 ) N ;
    - tap_1_2 TAP + SOURCE DIST + FIXED ( 61920 8140 ) N ;
END COMPONENTS

END DESIGN
