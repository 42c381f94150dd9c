VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO LATCH_REF
  CLASS BLOCK ;
  FOREIGN LATCH_REF ;
  ORIGIN 0.000 0.000 ;
  SIZE 14.400 BY 4.070 ;
  SYMMETRY X Y ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 9.180 3.030 9.470 3.260 ;
        RECT 9.960 3.030 10.250 3.260 ;
        RECT 9.325 3.075 10.105 3.215 ;
        RECT 9.230 2.615 9.490 3.675 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.500 1.180 4.790 1.410 ;
        RECT 8.400 1.180 8.690 1.410 ;
        RECT 4.645 1.225 8.545 1.365 ;
        RECT 4.500 3.030 4.790 3.260 ;
        RECT 4.560 3.075 4.645 3.215 ;
        RECT 4.430 2.615 4.690 3.675 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.450 3.030 6.740 3.260 ;
        RECT 6.480 3.075 6.595 3.215 ;
        RECT 6.350 2.615 6.610 3.675 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 2.400 4.310 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.400 0.085 ;
        RECT 2.400 -0.085 12.000 0.085 ;
        RECT 12.000 -0.085 14.400 0.085 ;
        RECT 1.035 0.000 1.365 1.095 ;
        RECT 3.390 0.000 3.560 0.960 ;
        RECT 5.730 0.000 5.900 0.960 ;
        RECT 7.290 0.000 7.460 0.960 ;
        RECT 9.630 0.000 9.800 0.960 ;
        RECT 13.035 0.000 13.365 1.095 ;
        RECT 2.610 0.290 2.780 0.960 ;
        RECT 2.610 0.290 2.780 3.800 ;
        RECT 3.390 0.290 3.560 0.960 ;
        RECT 4.170 0.290 4.340 0.960 ;
        RECT 4.170 0.290 4.340 3.800 ;
        RECT 4.950 0.290 5.120 0.960 ;
        RECT 4.950 0.290 5.120 3.770 ;
        RECT 5.730 0.290 5.900 0.960 ;
        RECT 6.510 0.290 6.680 0.960 ;
        RECT 6.510 0.290 6.680 3.770 ;
        RECT 7.290 0.290 7.460 0.960 ;
        RECT 8.070 0.290 8.240 0.960 ;
        RECT 8.070 0.290 8.240 3.770 ;
        RECT 8.850 0.290 9.020 0.960 ;
        RECT 8.850 0.290 9.020 3.800 ;
        RECT 9.630 0.290 9.800 0.960 ;
        RECT 10.410 0.290 10.580 0.960 ;
        RECT 10.410 0.290 10.580 3.800 ;
        RECT 5.340 0.470 5.510 1.440 ;
        RECT 6.120 0.470 6.290 1.440 ;
        RECT 6.900 0.470 7.070 1.440 ;
        RECT 3.000 0.840 3.170 1.440 ;
        RECT 3.780 0.840 3.950 1.440 ;
        RECT 1.035 0.925 1.365 1.095 ;
        RECT 13.035 0.925 13.365 1.095 ;
        RECT 3.000 1.110 3.170 1.440 ;
        RECT 3.780 1.110 3.950 1.440 ;
        RECT 4.560 1.110 4.730 1.440 ;
        RECT 4.560 1.110 4.730 3.230 ;
        RECT 5.340 1.110 5.510 1.440 ;
        RECT 6.120 1.110 6.290 1.440 ;
        RECT 6.900 1.110 7.070 1.440 ;
        RECT 7.680 1.110 7.850 1.440 ;
        RECT 7.680 1.110 7.850 1.750 ;
        RECT 8.460 1.110 8.630 1.440 ;
        RECT 9.240 1.110 9.410 1.440 ;
        RECT 9.240 1.110 9.410 3.230 ;
        RECT 10.020 1.110 10.190 1.440 ;
        RECT 10.020 1.110 10.190 3.230 ;
        RECT 2.610 1.770 2.780 3.800 ;
        RECT 3.390 1.770 3.560 3.800 ;
        RECT 3.390 1.770 3.560 4.070 ;
        RECT 4.170 1.770 4.340 3.800 ;
        RECT 8.850 1.770 9.020 3.800 ;
        RECT 9.630 1.770 9.800 3.800 ;
        RECT 9.630 1.770 9.800 4.070 ;
        RECT 10.410 1.770 10.580 3.800 ;
        RECT 0.945 2.195 1.455 3.205 ;
        RECT 0.945 2.195 1.455 4.070 ;
        RECT 12.945 2.195 13.455 3.205 ;
        RECT 12.945 2.195 13.455 4.070 ;
        RECT 4.950 3.100 5.120 3.770 ;
        RECT 5.730 3.100 5.900 3.770 ;
        RECT 5.730 3.100 5.900 4.070 ;
        RECT 6.510 3.100 6.680 3.770 ;
        RECT 7.290 3.100 7.460 3.770 ;
        RECT 7.290 3.100 7.460 4.070 ;
        RECT 8.070 3.100 8.240 3.770 ;
        RECT 0.000 3.985 2.400 4.155 ;
        RECT 2.400 3.985 12.000 4.155 ;
        RECT 12.000 3.985 14.400 4.155 ;
      LAYER met1 ;
        RECT 2.400 -0.240 12.000 0.240 ;
        RECT 12.000 -0.240 14.400 0.240 ;
        RECT 5.280 0.440 5.570 0.670 ;
        RECT 6.060 0.440 6.350 0.670 ;
        RECT 6.840 0.440 7.130 0.670 ;
        RECT 8.010 0.440 8.300 0.670 ;
        RECT 5.425 0.485 8.155 0.625 ;
        RECT 2.940 0.810 3.230 1.040 ;
        RECT 3.720 0.810 4.010 1.040 ;
        RECT 8.790 0.810 9.080 1.040 ;
        RECT 10.350 0.810 10.640 1.040 ;
        RECT 3.085 0.855 10.495 0.995 ;
        RECT 4.890 1.550 5.180 1.780 ;
        RECT 7.620 1.550 7.910 1.780 ;
        RECT 5.035 1.595 7.765 1.735 ;
        RECT 2.550 1.920 2.840 2.150 ;
        RECT 4.110 1.920 4.400 2.150 ;
        RECT 2.695 1.965 4.255 2.105 ;
        RECT 2.400 3.830 12.000 4.310 ;
        RECT 12.000 3.830 14.400 4.310 ;
  END
END LATCH_REF

END LIBRARY
