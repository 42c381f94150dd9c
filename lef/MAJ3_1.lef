VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO MAJ3_1
  CLASS CORE ;
  FOREIGN MAJ3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.280 BY 4.070 ;
  SYMMETRY X Y ;
  SITE woks3v3 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.540 1.180 3.950 1.410 ;
        RECT 0.590 1.135 0.850 2.195 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.320 2.660 3.170 2.890 ;
        RECT 1.550 2.245 1.810 2.935 ;
        RECT 2.990 2.615 3.250 3.305 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.130 1.890 2.360 2.180 ;
        RECT 2.030 1.875 2.290 2.195 ;
    END
  END C
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.280 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.280 1.340 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.340 5.470 4.260 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 5.280 4.310 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.860 2.630 5.090 2.920 ;
        RECT 4.910 2.615 5.170 3.305 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 5.280 0.085 ;
        RECT 0.990 0.000 1.160 0.960 ;
        RECT 4.110 0.000 4.280 0.960 ;
        RECT 0.210 0.290 0.380 0.960 ;
        RECT 0.990 0.290 1.160 0.960 ;
        RECT 1.770 0.290 1.940 0.960 ;
        RECT 2.550 0.290 2.720 0.960 ;
        RECT 2.550 0.290 2.720 3.800 ;
        RECT 3.330 0.290 3.500 0.960 ;
        RECT 4.110 0.290 4.280 0.960 ;
        RECT 4.890 0.290 5.060 0.960 ;
        RECT 4.890 0.290 5.060 3.800 ;
        RECT 0.600 1.110 0.770 1.440 ;
        RECT 1.380 1.110 1.550 1.440 ;
        RECT 2.160 1.110 2.330 1.440 ;
        RECT 2.940 1.110 3.110 1.440 ;
        RECT 3.720 1.110 3.890 1.440 ;
        RECT 4.500 1.110 4.670 1.440 ;
        RECT 1.380 1.270 1.550 2.860 ;
        RECT 2.160 1.270 2.330 2.120 ;
        RECT 2.940 1.270 3.110 2.860 ;
        RECT 4.500 1.270 4.670 2.120 ;
        RECT 0.210 1.770 0.380 3.800 ;
        RECT 0.990 1.770 1.160 3.800 ;
        RECT 0.990 1.770 1.160 4.070 ;
        RECT 1.770 1.770 1.940 3.800 ;
        RECT 2.550 1.770 2.720 3.800 ;
        RECT 3.330 1.770 3.500 3.800 ;
        RECT 4.110 1.770 4.280 3.800 ;
        RECT 4.110 1.770 4.280 4.070 ;
        RECT 4.890 1.770 5.060 3.800 ;
        RECT 0.000 3.985 5.280 4.155 ;
      LAYER met1 ;
        RECT 0.150 0.440 2.000 0.670 ;
        RECT 2.520 1.890 2.750 2.180 ;
        RECT 2.520 1.920 4.730 2.150 ;
        RECT 0.150 3.400 2.000 3.630 ;
  END
END MAJ3_1

END LIBRARY
