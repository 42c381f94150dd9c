VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO DFFDICE_1
  CLASS CORE ;
  FOREIGN DFFDICE_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 25.920 BY 4.070 ;
  SYMMETRY X Y ;
  SITE woks3v3 ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.525 0.425 0.845 0.685 ;
        RECT 8.325 0.425 8.645 0.685 ;
        RECT 10.675 0.425 10.995 0.685 ;
        RECT 12.235 0.425 12.555 0.685 ;
        RECT 12.250 3.030 12.540 3.260 ;
        RECT 19.270 3.030 19.560 3.260 ;
        RECT 21.620 3.030 21.910 3.260 ;
        RECT 23.180 3.030 23.470 3.260 ;
        RECT 24.740 3.030 25.030 3.260 ;
        RECT 12.395 3.075 24.885 3.215 ;
        RECT 0.540 3.400 0.830 3.630 ;
        RECT 0.685 3.445 3.600 3.585 ;
        RECT 3.470 2.985 3.730 3.675 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 15.355 0.425 15.675 0.685 ;
        RECT 16.135 0.425 16.455 0.685 ;
        RECT 15.370 0.440 15.660 0.670 ;
        RECT 15.515 0.485 24.720 0.625 ;
        RECT 24.590 0.395 24.850 1.085 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.390 2.660 6.680 2.890 ;
        RECT 3.120 2.705 6.535 2.845 ;
        RECT 2.990 2.615 3.250 3.305 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 25.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 25.920 1.340 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.340 26.110 4.260 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 25.920 4.310 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 25.920 0.085 ;
        RECT 0.990 0.000 1.160 0.960 ;
        RECT 3.330 0.000 3.500 0.960 ;
        RECT 5.670 0.000 5.840 0.960 ;
        RECT 7.230 0.000 7.400 0.960 ;
        RECT 9.570 0.000 9.740 0.960 ;
        RECT 11.140 0.000 11.310 0.960 ;
        RECT 13.480 0.000 13.650 0.960 ;
        RECT 15.820 0.000 15.990 0.960 ;
        RECT 18.160 0.000 18.330 0.960 ;
        RECT 20.500 0.000 20.670 0.960 ;
        RECT 22.070 0.000 22.240 0.960 ;
        RECT 24.410 0.000 24.580 0.960 ;
        RECT 0.210 0.290 0.380 0.960 ;
        RECT 0.210 0.290 0.380 3.770 ;
        RECT 0.990 0.290 1.160 0.960 ;
        RECT 1.770 0.290 1.940 0.960 ;
        RECT 2.550 0.290 2.720 0.960 ;
        RECT 2.550 0.290 2.720 3.800 ;
        RECT 3.330 0.290 3.500 0.960 ;
        RECT 4.110 0.290 4.280 0.960 ;
        RECT 4.110 0.290 4.280 3.800 ;
        RECT 4.890 0.290 5.060 0.960 ;
        RECT 4.890 0.290 5.060 1.010 ;
        RECT 5.670 0.290 5.840 0.960 ;
        RECT 6.450 0.290 6.620 0.960 ;
        RECT 6.450 0.290 6.620 3.770 ;
        RECT 7.230 0.290 7.400 0.960 ;
        RECT 8.010 0.290 8.180 0.960 ;
        RECT 8.010 0.290 8.180 1.380 ;
        RECT 8.790 0.290 8.960 0.960 ;
        RECT 8.790 0.290 8.960 2.860 ;
        RECT 9.570 0.290 9.740 0.960 ;
        RECT 10.360 0.290 10.530 0.960 ;
        RECT 10.360 0.290 10.530 3.770 ;
        RECT 11.140 0.290 11.310 0.960 ;
        RECT 11.920 0.290 12.090 0.960 ;
        RECT 11.920 0.290 12.090 2.490 ;
        RECT 12.700 0.290 12.870 0.960 ;
        RECT 12.700 0.290 12.870 2.120 ;
        RECT 13.480 0.290 13.650 0.960 ;
        RECT 14.260 0.290 14.430 0.960 ;
        RECT 15.040 0.290 15.210 0.960 ;
        RECT 15.040 0.290 15.210 3.800 ;
        RECT 15.820 0.290 15.990 0.960 ;
        RECT 16.600 0.290 16.770 0.960 ;
        RECT 16.600 0.290 16.770 3.800 ;
        RECT 17.380 0.290 17.550 0.960 ;
        RECT 17.380 0.290 17.550 1.750 ;
        RECT 18.160 0.290 18.330 0.960 ;
        RECT 18.940 0.290 19.110 0.960 ;
        RECT 18.940 0.290 19.110 1.380 ;
        RECT 19.720 0.290 19.890 0.960 ;
        RECT 19.720 0.290 19.890 1.010 ;
        RECT 20.500 0.290 20.670 0.960 ;
        RECT 21.290 0.290 21.460 0.960 ;
        RECT 21.290 0.290 21.460 3.770 ;
        RECT 22.070 0.290 22.240 0.960 ;
        RECT 22.850 0.290 23.020 0.960 ;
        RECT 22.850 0.290 23.020 1.750 ;
        RECT 23.630 0.290 23.800 0.960 ;
        RECT 23.630 0.290 23.800 2.120 ;
        RECT 24.410 0.290 24.580 0.960 ;
        RECT 25.190 0.290 25.360 0.960 ;
        RECT 25.190 0.290 25.360 3.770 ;
        RECT 0.600 0.470 0.770 3.600 ;
        RECT 7.620 0.470 7.790 2.860 ;
        RECT 8.400 0.470 8.570 1.440 ;
        RECT 10.750 0.470 10.920 1.440 ;
        RECT 12.310 0.470 12.480 3.230 ;
        RECT 13.090 0.470 13.260 3.600 ;
        RECT 15.430 0.470 15.600 1.440 ;
        RECT 16.210 0.470 16.380 1.440 ;
        RECT 9.180 0.840 9.350 3.600 ;
        RECT 24.020 0.840 24.190 2.860 ;
        RECT 0.600 1.110 0.770 1.440 ;
        RECT 1.380 1.110 1.550 1.440 ;
        RECT 1.380 1.110 1.550 2.490 ;
        RECT 2.160 1.110 2.330 1.440 ;
        RECT 2.160 1.110 2.330 3.230 ;
        RECT 2.940 1.110 3.110 1.440 ;
        RECT 2.940 1.110 3.110 2.120 ;
        RECT 3.720 1.110 3.890 1.440 ;
        RECT 3.720 1.110 3.890 2.120 ;
        RECT 4.500 1.110 4.670 1.440 ;
        RECT 4.500 1.110 4.670 3.230 ;
        RECT 5.280 1.110 5.450 1.440 ;
        RECT 5.280 1.110 5.450 3.600 ;
        RECT 6.060 1.110 6.230 1.440 ;
        RECT 6.060 1.110 6.230 3.230 ;
        RECT 6.840 1.110 7.010 1.440 ;
        RECT 6.840 1.110 7.010 3.230 ;
        RECT 7.620 1.110 7.790 1.440 ;
        RECT 8.400 1.110 8.570 1.440 ;
        RECT 9.180 1.110 9.350 1.440 ;
        RECT 10.750 1.110 10.920 1.440 ;
        RECT 11.530 1.110 11.700 1.440 ;
        RECT 11.530 1.110 11.700 2.860 ;
        RECT 12.310 1.110 12.480 1.440 ;
        RECT 13.090 1.110 13.260 1.440 ;
        RECT 13.870 1.110 14.040 1.440 ;
        RECT 13.870 1.110 14.040 2.860 ;
        RECT 14.650 1.110 14.820 1.440 ;
        RECT 14.650 1.110 14.820 2.860 ;
        RECT 15.430 1.110 15.600 1.440 ;
        RECT 16.210 1.110 16.380 1.440 ;
        RECT 16.990 1.110 17.160 1.440 ;
        RECT 16.990 1.110 17.160 3.600 ;
        RECT 17.770 1.110 17.940 1.440 ;
        RECT 17.770 1.110 17.940 2.860 ;
        RECT 18.550 1.110 18.720 1.440 ;
        RECT 18.550 1.110 18.720 1.750 ;
        RECT 19.330 1.110 19.500 1.440 ;
        RECT 19.330 1.110 19.500 3.230 ;
        RECT 20.110 1.110 20.280 1.440 ;
        RECT 20.110 1.110 20.280 1.750 ;
        RECT 21.680 1.110 21.850 1.440 ;
        RECT 21.680 1.110 21.850 3.230 ;
        RECT 22.460 1.110 22.630 1.440 ;
        RECT 23.240 1.110 23.410 1.440 ;
        RECT 23.240 1.110 23.410 3.230 ;
        RECT 24.020 1.110 24.190 1.440 ;
        RECT 24.800 1.110 24.970 1.440 ;
        RECT 24.800 1.110 24.970 3.230 ;
        RECT 1.770 1.210 1.940 3.770 ;
        RECT 14.260 1.210 14.430 3.770 ;
        RECT 19.720 1.210 19.890 3.770 ;
        RECT 8.010 1.580 8.180 3.770 ;
        RECT 2.550 1.770 2.720 3.800 ;
        RECT 3.330 1.770 3.500 3.800 ;
        RECT 3.330 1.770 3.500 4.070 ;
        RECT 4.110 1.770 4.280 3.800 ;
        RECT 15.040 1.770 15.210 3.800 ;
        RECT 15.820 1.770 15.990 3.800 ;
        RECT 15.820 1.770 15.990 4.070 ;
        RECT 16.600 1.770 16.770 3.800 ;
        RECT 4.890 1.950 5.060 3.770 ;
        RECT 17.380 1.950 17.550 3.770 ;
        RECT 22.850 2.320 23.020 3.770 ;
        RECT 12.700 2.690 12.870 3.770 ;
        RECT 18.940 2.690 19.110 3.770 ;
        RECT 8.790 3.060 8.960 3.770 ;
        RECT 0.210 3.100 0.380 3.770 ;
        RECT 0.990 3.100 1.160 3.770 ;
        RECT 0.990 3.100 1.160 4.070 ;
        RECT 1.770 3.100 1.940 3.770 ;
        RECT 4.890 3.100 5.060 3.770 ;
        RECT 5.670 3.100 5.840 3.770 ;
        RECT 5.670 3.100 5.840 4.070 ;
        RECT 6.450 3.100 6.620 3.770 ;
        RECT 7.230 3.100 7.400 3.770 ;
        RECT 7.230 3.100 7.400 4.070 ;
        RECT 8.010 3.100 8.180 3.770 ;
        RECT 8.790 3.100 8.960 3.770 ;
        RECT 9.570 3.100 9.740 3.770 ;
        RECT 9.570 3.100 9.740 4.070 ;
        RECT 10.360 3.100 10.530 3.770 ;
        RECT 11.140 3.100 11.310 3.770 ;
        RECT 11.140 3.100 11.310 4.070 ;
        RECT 11.920 3.100 12.090 3.770 ;
        RECT 12.700 3.100 12.870 3.770 ;
        RECT 13.480 3.100 13.650 3.770 ;
        RECT 13.480 3.100 13.650 4.070 ;
        RECT 14.260 3.100 14.430 3.770 ;
        RECT 17.380 3.100 17.550 3.770 ;
        RECT 18.160 3.100 18.330 3.770 ;
        RECT 18.160 3.100 18.330 4.070 ;
        RECT 18.940 3.100 19.110 3.770 ;
        RECT 19.720 3.100 19.890 3.770 ;
        RECT 20.500 3.100 20.670 3.770 ;
        RECT 20.500 3.100 20.670 4.070 ;
        RECT 21.290 3.100 21.460 3.770 ;
        RECT 22.070 3.100 22.240 3.770 ;
        RECT 22.070 3.100 22.240 4.070 ;
        RECT 22.850 3.100 23.020 3.770 ;
        RECT 23.630 3.100 23.800 3.770 ;
        RECT 24.410 3.100 24.580 3.770 ;
        RECT 24.410 3.100 24.580 4.070 ;
        RECT 25.190 3.100 25.360 3.770 ;
        RECT 0.000 3.985 25.920 4.155 ;
      LAYER met1 ;
        RECT 13.015 0.425 13.335 0.685 ;
        RECT 14.185 0.425 14.505 0.685 ;
        RECT 1.710 0.440 2.000 0.670 ;
        RECT 7.560 0.440 7.850 0.670 ;
        RECT 1.855 0.485 7.705 0.625 ;
        RECT 4.815 0.795 5.135 1.055 ;
        RECT 23.945 0.795 24.265 1.055 ;
        RECT 2.490 0.810 2.780 1.040 ;
        RECT 4.050 0.810 4.340 1.040 ;
        RECT 9.120 0.810 9.410 1.040 ;
        RECT 19.660 0.810 19.950 1.040 ;
        RECT 2.635 0.855 4.195 0.995 ;
        RECT 9.265 0.855 19.805 0.995 ;
        RECT 1.695 1.165 2.015 1.425 ;
        RECT 18.865 1.165 19.185 1.425 ;
        RECT 7.950 1.180 8.240 1.410 ;
        RECT 14.200 1.180 14.490 1.410 ;
        RECT 19.660 1.180 19.950 1.410 ;
        RECT 22.400 1.180 22.690 1.410 ;
        RECT 8.095 1.225 14.345 1.365 ;
        RECT 19.805 1.225 22.545 1.365 ;
        RECT 5.985 1.535 6.305 1.795 ;
        RECT 20.035 1.535 20.355 1.795 ;
        RECT 22.775 1.535 23.095 1.795 ;
        RECT 7.950 1.550 8.240 1.780 ;
        RECT 17.320 1.550 17.610 1.780 ;
        RECT 18.490 1.550 18.780 1.780 ;
        RECT 8.095 1.595 18.635 1.735 ;
        RECT 2.865 1.905 3.185 2.165 ;
        RECT 3.645 1.905 3.965 2.165 ;
        RECT 14.965 1.905 15.285 2.165 ;
        RECT 4.830 1.920 5.120 2.150 ;
        RECT 12.640 1.920 12.930 2.150 ;
        RECT 14.980 1.920 15.270 2.150 ;
        RECT 16.540 1.920 16.830 2.150 ;
        RECT 17.320 1.920 17.610 2.150 ;
        RECT 23.570 1.920 23.860 2.150 ;
        RECT 4.975 1.965 12.785 2.105 ;
        RECT 15.125 1.965 16.685 2.105 ;
        RECT 17.465 1.965 23.715 2.105 ;
        RECT 8.715 2.275 9.035 2.535 ;
        RECT 22.775 2.275 23.095 2.535 ;
        RECT 1.320 2.290 1.610 2.520 ;
        RECT 7.950 2.290 8.240 2.520 ;
        RECT 11.860 2.290 12.150 2.520 ;
        RECT 19.660 2.290 19.950 2.520 ;
        RECT 1.465 2.335 8.095 2.475 ;
        RECT 12.005 2.335 19.805 2.475 ;
        RECT 8.730 2.535 9.020 2.660 ;
        RECT 7.545 2.645 7.865 2.905 ;
        RECT 12.625 2.645 12.945 2.905 ;
        RECT 13.795 2.645 14.115 2.905 ;
        RECT 14.575 2.645 14.895 2.905 ;
        RECT 25.115 2.645 25.435 2.905 ;
        RECT 8.730 2.660 9.020 2.890 ;
        RECT 11.470 2.660 11.760 2.890 ;
        RECT 17.710 2.660 18.000 2.890 ;
        RECT 18.880 2.660 19.170 2.890 ;
        RECT 23.960 2.660 24.250 2.890 ;
        RECT 8.875 2.705 11.615 2.845 ;
        RECT 17.855 2.705 24.105 2.845 ;
        RECT 0.135 3.015 0.455 3.275 ;
        RECT 2.085 3.015 2.405 3.275 ;
        RECT 4.425 3.015 4.745 3.275 ;
        RECT 10.285 3.015 10.605 3.275 ;
        RECT 6.000 3.030 6.290 3.260 ;
        RECT 6.780 3.030 7.070 3.260 ;
        RECT 8.730 3.030 9.020 3.260 ;
        RECT 6.145 3.075 8.875 3.215 ;
        RECT 5.205 3.385 5.525 3.645 ;
        RECT 13.015 3.385 13.335 3.645 ;
        RECT 23.555 3.385 23.875 3.645 ;
        RECT 9.120 3.400 9.410 3.630 ;
        RECT 11.860 3.400 12.150 3.630 ;
        RECT 16.930 3.400 17.220 3.630 ;
        RECT 21.230 3.400 21.520 3.630 ;
        RECT 9.265 3.445 12.005 3.585 ;
        RECT 17.075 3.445 21.375 3.585 ;
      LAYER met2 ;
        RECT 0.525 0.425 0.845 0.685 ;
        RECT 8.325 0.425 8.645 0.685 ;
        RECT 10.675 0.425 10.995 0.685 ;
        RECT 12.235 0.425 12.555 0.685 ;
        RECT 13.015 0.425 13.335 0.685 ;
        RECT 14.185 0.425 14.505 0.685 ;
        RECT 15.355 0.425 15.675 0.685 ;
        RECT 16.135 0.425 16.455 0.685 ;
        RECT 0.685 0.485 12.395 0.625 ;
        RECT 13.175 0.485 14.345 0.625 ;
        RECT 15.515 0.485 16.295 0.625 ;
        RECT 4.815 0.795 5.135 1.055 ;
        RECT 23.945 0.795 24.265 1.055 ;
        RECT 4.975 0.855 24.105 0.995 ;
        RECT 1.695 1.165 2.015 1.425 ;
        RECT 18.865 1.165 19.185 1.425 ;
        RECT 1.855 1.225 19.025 1.365 ;
        RECT 5.985 1.535 6.305 1.795 ;
        RECT 20.035 1.535 20.355 1.795 ;
        RECT 22.775 1.535 23.095 1.795 ;
        RECT 6.145 1.595 22.935 1.735 ;
        RECT 2.865 1.905 3.185 2.165 ;
        RECT 3.645 1.905 3.965 2.165 ;
        RECT 14.965 1.905 15.285 2.165 ;
        RECT 3.025 1.965 15.125 2.105 ;
        RECT 8.715 2.275 9.035 2.535 ;
        RECT 22.775 2.275 23.095 2.535 ;
        RECT 8.875 2.335 22.935 2.475 ;
        RECT 7.545 2.645 7.865 2.905 ;
        RECT 12.625 2.645 12.945 2.905 ;
        RECT 13.795 2.645 14.115 2.905 ;
        RECT 14.575 2.645 14.895 2.905 ;
        RECT 25.115 2.645 25.435 2.905 ;
        RECT 7.705 2.705 13.955 2.845 ;
        RECT 14.735 2.705 25.275 2.845 ;
        RECT 0.135 3.015 0.455 3.275 ;
        RECT 2.085 3.015 2.405 3.275 ;
        RECT 4.425 3.015 4.745 3.275 ;
        RECT 10.285 3.015 10.605 3.275 ;
        RECT 0.295 3.075 2.245 3.215 ;
        RECT 4.585 3.075 10.445 3.215 ;
        RECT 5.205 3.385 5.525 3.645 ;
        RECT 13.015 3.385 13.335 3.645 ;
        RECT 23.555 3.385 23.875 3.645 ;
        RECT 5.365 3.445 23.715 3.585 ;
  END
END DFFDICE_1

END LIBRARY
