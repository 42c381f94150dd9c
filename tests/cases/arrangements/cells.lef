VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE woks3v3
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.070 ;
END woks3v3

MACRO INV_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.070 ;
  SYMMETRY X Y ;
  SITE woks3v3 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER met1 ;
        RECT 0.590 1.135 0.850 2.195 ;
    END
  END A
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.440 0.085 ;
  END
END INV_1

MACRO TAP
  CLASS CORE WELLTAP ;
  SIZE 2.400 BY 4.070 ;
  SITE woks3v3 ;
END TAP

MACRO FILL1
  CLASS CORE SPACER ;
  SIZE 0.480 BY 4.070 ;
  SITE woks3v3 ;
END FILL1

MACRO FILL4
  CLASS CORE SPACER ;
  SIZE 1.920 BY 4.070 ;
  SITE woks3v3 ;
END FILL4

END LIBRARY
