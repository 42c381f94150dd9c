VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO DLXDICE_1
  CLASS CORE ;
  FOREIGN DLXDICE_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.520 BY 4.070 ;
  SYMMETRY X Y ;
  SITE woks3v3 ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.340 3.030 8.630 3.260 ;
        RECT 9.120 3.030 9.410 3.260 ;
        RECT 8.485 3.075 9.265 3.215 ;
        RECT 8.750 2.985 9.010 3.675 ;
        RECT 8.630 3.030 8.750 3.260 ;
        RECT 9.010 3.030 9.120 3.260 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.320 1.180 1.610 1.410 ;
        RECT 3.660 1.180 3.950 1.410 ;
        RECT 7.560 1.180 7.850 1.410 ;
        RECT 9.900 1.180 10.190 1.410 ;
        RECT 1.465 1.225 10.045 1.365 ;
        RECT 1.320 3.030 1.610 3.260 ;
        RECT 1.200 3.075 1.465 3.215 ;
        RECT 1.070 2.615 1.330 3.675 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.610 3.030 5.900 3.260 ;
        RECT 5.520 3.075 5.755 3.215 ;
        RECT 5.390 2.615 5.650 3.675 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.520 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 11.520 1.340 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.340 11.710 4.260 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 11.520 4.310 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 11.520 0.085 ;
        RECT 0.210 0.000 0.380 0.960 ;
        RECT 2.550 0.000 2.720 0.960 ;
        RECT 4.890 0.000 5.060 0.960 ;
        RECT 6.450 0.000 6.620 0.960 ;
        RECT 8.790 0.000 8.960 0.960 ;
        RECT 11.130 0.000 11.300 0.960 ;
        RECT 0.210 0.290 0.380 0.960 ;
        RECT 0.990 0.290 1.160 0.960 ;
        RECT 0.990 0.290 1.160 2.120 ;
        RECT 1.770 0.290 1.940 0.960 ;
        RECT 1.770 0.290 1.940 3.800 ;
        RECT 2.550 0.290 2.720 0.960 ;
        RECT 3.330 0.290 3.500 0.960 ;
        RECT 3.330 0.290 3.500 3.800 ;
        RECT 4.110 0.290 4.280 0.960 ;
        RECT 4.110 0.290 4.280 1.750 ;
        RECT 4.890 0.290 5.060 0.960 ;
        RECT 5.670 0.290 5.840 0.960 ;
        RECT 5.670 0.290 5.840 3.770 ;
        RECT 6.450 0.290 6.620 0.960 ;
        RECT 7.230 0.290 7.400 0.960 ;
        RECT 8.010 0.290 8.180 0.960 ;
        RECT 8.010 0.290 8.180 3.800 ;
        RECT 8.790 0.290 8.960 0.960 ;
        RECT 9.570 0.290 9.740 0.960 ;
        RECT 9.570 0.290 9.740 3.800 ;
        RECT 10.350 0.290 10.520 0.960 ;
        RECT 10.350 0.290 10.520 2.490 ;
        RECT 11.130 0.290 11.300 0.960 ;
        RECT 0.600 0.470 0.770 1.440 ;
        RECT 5.280 0.470 5.450 1.440 ;
        RECT 6.060 0.470 6.230 2.860 ;
        RECT 2.160 0.840 2.330 1.440 ;
        RECT 2.940 0.840 3.110 1.440 ;
        RECT 0.600 1.110 0.770 1.440 ;
        RECT 1.380 1.110 1.550 1.440 ;
        RECT 1.380 1.110 1.550 3.230 ;
        RECT 2.160 1.110 2.330 1.440 ;
        RECT 2.940 1.110 3.110 1.440 ;
        RECT 3.720 1.110 3.890 1.440 ;
        RECT 4.500 1.110 4.670 1.440 ;
        RECT 4.500 1.110 4.670 2.490 ;
        RECT 5.280 1.110 5.450 1.440 ;
        RECT 6.060 1.110 6.230 1.440 ;
        RECT 6.840 1.110 7.010 1.440 ;
        RECT 6.840 1.110 7.010 1.750 ;
        RECT 7.620 1.110 7.790 1.440 ;
        RECT 8.400 1.110 8.570 1.440 ;
        RECT 8.400 1.110 8.570 3.230 ;
        RECT 9.180 1.110 9.350 1.440 ;
        RECT 9.180 1.110 9.350 3.230 ;
        RECT 9.960 1.110 10.130 1.440 ;
        RECT 10.740 1.110 10.910 1.440 ;
        RECT 10.740 1.110 10.910 2.120 ;
        RECT 0.210 1.580 0.380 3.770 ;
        RECT 1.770 1.770 1.940 3.800 ;
        RECT 2.550 1.770 2.720 3.800 ;
        RECT 2.550 1.770 2.720 4.070 ;
        RECT 3.330 1.770 3.500 3.800 ;
        RECT 8.010 1.770 8.180 3.800 ;
        RECT 8.790 1.770 8.960 3.800 ;
        RECT 8.790 1.770 8.960 4.070 ;
        RECT 9.570 1.770 9.740 3.800 ;
        RECT 4.110 1.950 4.280 3.770 ;
        RECT 7.230 2.320 7.400 3.770 ;
        RECT 11.130 2.690 11.300 3.770 ;
        RECT 0.210 3.100 0.380 3.770 ;
        RECT 0.990 3.100 1.160 3.770 ;
        RECT 0.990 3.100 1.160 4.070 ;
        RECT 4.110 3.100 4.280 3.770 ;
        RECT 4.890 3.100 5.060 3.770 ;
        RECT 4.890 3.100 5.060 4.070 ;
        RECT 5.670 3.100 5.840 3.770 ;
        RECT 6.450 3.100 6.620 3.770 ;
        RECT 6.450 3.100 6.620 4.070 ;
        RECT 7.230 3.100 7.400 3.770 ;
        RECT 10.350 3.100 10.520 3.770 ;
        RECT 10.350 3.100 10.520 4.070 ;
        RECT 11.130 3.100 11.300 3.770 ;
        RECT 0.000 3.985 11.520 4.155 ;
      LAYER met1 ;
        RECT 0.540 0.440 0.830 0.670 ;
        RECT 5.220 0.440 5.510 0.670 ;
        RECT 6.000 0.440 6.290 0.670 ;
        RECT 7.170 0.440 7.460 0.670 ;
        RECT 0.685 0.485 7.315 0.625 ;
        RECT 2.100 0.810 2.390 1.040 ;
        RECT 2.880 0.810 3.170 1.040 ;
        RECT 7.950 0.810 8.240 1.040 ;
        RECT 9.510 0.810 9.800 1.040 ;
        RECT 2.245 0.855 9.655 0.995 ;
        RECT 0.150 1.550 0.440 1.780 ;
        RECT 4.050 1.550 4.340 1.780 ;
        RECT 6.780 1.550 7.070 1.780 ;
        RECT 0.295 1.595 6.925 1.735 ;
        RECT 0.930 1.920 1.220 2.150 ;
        RECT 4.050 1.920 4.340 2.150 ;
        RECT 10.680 1.920 10.970 2.150 ;
        RECT 1.075 1.965 10.825 2.105 ;
        RECT 1.710 2.290 2.000 2.520 ;
        RECT 3.270 2.290 3.560 2.520 ;
        RECT 4.440 2.290 4.730 2.520 ;
        RECT 7.170 2.290 7.460 2.520 ;
        RECT 10.290 2.290 10.580 2.520 ;
        RECT 1.855 2.335 3.415 2.475 ;
        RECT 4.585 2.335 10.435 2.475 ;
        RECT 6.000 2.660 6.290 2.890 ;
        RECT 11.070 2.660 11.360 2.890 ;
        RECT 6.145 2.705 11.215 2.845 ;
  END
END DLXDICE_1

END LIBRARY
