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
        RECT 0.590 1.135 0.850 2.195 ;
        RECT 0.575 1.150 0.865 1.440 ;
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
        RECT 0.000 0.000 1.440 1.340 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.340 1.630 4.260 ;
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
        RECT 0.110 0.395 0.370 1.455 ;
        RECT 0.185 0.410 0.475 0.700 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.440 0.085 ;
        RECT 0.945 0.085 1.275 0.560 ;
        RECT 0.245 0.290 0.415 0.960 ;
        RECT 1.025 0.290 1.195 0.960 ;
        RECT 0.165 0.390 0.495 0.470 ;
        RECT 0.155 0.470 0.495 0.720 ;
        RECT 0.155 0.720 0.325 1.700 ;
        RECT 0.555 1.130 0.885 1.460 ;
        RECT 0.155 1.700 0.495 1.950 ;
        RECT 0.245 1.755 0.415 3.785 ;
        RECT 1.025 1.755 1.195 3.785 ;
        RECT 0.165 1.950 0.495 2.030 ;
        RECT 0.945 3.510 1.275 3.985 ;
        RECT 0.000 3.985 1.440 4.155 ;
  END
END INV_1

END LIBRARY
