VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO INV_1
  CLASS CORE ;
  FOREIGN INV_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.070 ;
  SYMMETRY X Y ;
  SITE woks3v3 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.590 0.795 0.850 1.795 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.440 1.325 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.325 1.630 4.260 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 1.440 4.310 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.070 0.795 1.330 1.795 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.440 0.085 ;
        RECT 0.245 0.000 0.415 0.975 ;
        RECT 0.245 0.305 0.415 0.975 ;
        RECT 1.025 0.305 1.195 0.975 ;
        RECT 1.025 0.305 1.195 3.720 ;
        RECT 1.025 0.855 1.285 1.735 ;
        RECT 0.635 1.095 0.805 1.425 ;
        RECT 0.245 1.690 0.415 3.720 ;
        RECT 0.245 1.690 0.415 4.070 ;
        RECT 1.025 1.690 1.195 3.720 ;
        RECT 0.000 3.985 1.440 4.155 ;
  END
END INV_1

END LIBRARY
