VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 13440 20350 ) ;

ROW ROW_0 woks3v3 1920 4070 FS DO 20 BY 1 STEP 480 0 ;
ROW ROW_1 woks3v3 1920 8140 N DO 20 BY 1 STEP 480 0 ;
ROW ROW_2 woks3v3 1920 12210 FS DO 20 BY 1 STEP 480 0 ;

TRACKS X 240 DO 28 STEP 480 LAYER met1 ;
TRACKS Y 185 DO 55 STEP 370 LAYER met1 ;
GCELLGRID X 0 DO 2 STEP 6720 ;

# u0 and u1 meet u2 corner to corner across VGND, u2 meets u3 across VPWR
COMPONENTS 22 ;
    - tap_0_left TAP + SOURCE DIST + FIXED ( 1920 4070 ) FS ;
    - u0 INV_1 + PLACED ( 4320 4070 ) FS ;
    - fill_0_8 FILL1 + SOURCE DIST + PLACED ( 5760 4070 ) FS ;
    - fill_0_9 FILL1 + SOURCE DIST + PLACED ( 6240 4070 ) FS ;
    - fill_0_10 FILL1 + SOURCE DIST + PLACED ( 6720 4070 ) FS ;
    - u1 INV_1 + PLACED ( 7200 4070 ) S ;
    - fill_0_14 FILL1 + SOURCE DIST + PLACED ( 8640 4070 ) FS ;
    - tap_0_right TAP + SOURCE DIST + FIXED ( 9120 4070 ) S ;
    - tap_1_left TAP + SOURCE DIST + FIXED ( 1920 8140 ) N ;
    - fill_1_5 FILL1 + SOURCE DIST + PLACED ( 4320 8140 ) N ;
    - fill_1_6 FILL1 + SOURCE DIST + PLACED ( 4800 8140 ) N ;
    - fill_1_7 FILL1 + SOURCE DIST + PLACED ( 5280 8140 ) N ;
    - u2 INV_1 + PLACED ( 5760 8140 ) N ;
    - fill_1_11 FILL4 + SOURCE DIST + PLACED ( 7200 8140 ) N ;
    - tap_1_right TAP + SOURCE DIST + FIXED ( 9120 8140 ) FN ;
    - tap_2_left TAP + SOURCE DIST + FIXED ( 1920 12210 ) FS ;
    - fill_2_5 FILL4 + SOURCE DIST + PLACED ( 4320 12210 ) FS ;
    - fill_2_9 FILL1 + SOURCE DIST + PLACED ( 6240 12210 ) FS ;
    - fill_2_10 FILL1 + SOURCE DIST + PLACED ( 6720 12210 ) FS ;
    - u3 INV_1 + PLACED ( 7200 12210 ) FS ;
    - fill_2_14 FILL1 + SOURCE DIST + PLACED ( 8640 12210 ) FS ;
    - tap_2_right TAP + SOURCE DIST + FIXED ( 9120 12210 ) S ;
END COMPONENTS

PINS 2 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -140 -140 ) ( 140 140 )
        + PLACED ( 5040 140 ) N ;
    - Y + NET Y + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -140 -140 ) ( 140 140 )
        + PLACED ( 9840 140 ) N ;
END PINS

SPECIALNETS 2 ;
    - VGND ( * VGND ) + USE GROUND ;
    - VPWR ( * VPWR ) + USE POWER ;
END SPECIALNETS

NETS 3 ;
    - A ( PIN A ) ( u0 A ) + USE SIGNAL ;
    - n1 ( u0 Y ) ( u2 A ) + USE SIGNAL ;
    - Y ( PIN Y ) ( u3 Y ) + USE SIGNAL ;
END NETS

END DESIGN
