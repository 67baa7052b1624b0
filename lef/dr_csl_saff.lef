VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dr_csl_saff
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 24.000 BY 30.230 ;
  SYMMETRY X Y ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 13.975 0.820 14.175 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 21.755 0.820 21.955 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.180 22.575 24.000 22.775 ;
    END
  END DB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 8.655 0.820 8.855 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.180 8.655 24.000 8.855 ;
    END
  END QB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 24.000 0.330 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 29.690 24.000 30.230 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 3.735 15.060 4.455 15.320 ;
      RECT 4.755 15.060 5.475 15.320 ;
      RECT 7.305 13.110 7.515 15.320 ;
      RECT 7.815 14.750 8.025 15.320 ;
      RECT 11.895 12.230 12.105 15.320 ;
      RECT 15.975 14.750 16.185 15.320 ;
      RECT 16.485 13.110 16.695 15.320 ;
      RECT 18.525 15.060 19.245 15.320 ;
      RECT 19.545 15.060 20.265 15.320 ;
      RECT 9.855 13.930 10.065 15.490 ;
      RECT 13.935 13.930 14.145 15.490 ;
      RECT 2.970 15.060 3.435 15.320 ;
      RECT 5.775 15.060 6.240 15.320 ;
      RECT 17.760 15.060 18.225 15.320 ;
      RECT 20.565 15.060 21.030 15.320 ;
      RECT 2.560 8.610 2.770 17.910 ;
      RECT 21.230 8.610 21.440 17.910 ;
      RECT 11.230 13.110 11.440 18.320 ;
      RECT 12.560 13.110 12.770 18.320 ;
      RECT 0.570 0.330 0.780 18.670 ;
      RECT 23.220 0.330 23.430 18.670 ;
      RECT 0.000 0.000 24.000 0.330 ;
      RECT 1.780 9.430 1.990 24.460 ;
      RECT 22.010 9.430 22.220 24.460 ;
      RECT 0.180 5.270 0.390 27.320 ;
      RECT 11.895 19.670 12.105 29.360 ;
      RECT 0.000 29.690 24.000 30.230 ;
      RECT 17.760 15.320 17.970 16.680 ;
      RECT 20.820 15.320 21.030 16.680 ;
      RECT 12.285 27.820 12.495 29.690 ;
      RECT 13.645 27.820 13.855 29.690 ;
      RECT 15.005 27.820 15.215 29.690 ;
      RECT 16.365 27.820 16.575 29.690 ;
      RECT 17.725 27.820 17.935 29.690 ;
      RECT 19.085 27.820 19.295 29.690 ;
      RECT 20.445 27.820 20.655 29.690 ;
      RECT 13.425 15.490 14.655 15.750 ;
      RECT 23.220 18.850 23.430 29.690 ;
      RECT 18.270 15.510 18.480 16.680 ;
      RECT 19.290 15.510 19.500 16.680 ;
      RECT 14.190 15.930 14.400 18.320 ;
      RECT 18.780 15.510 18.990 18.320 ;
      RECT 20.310 15.510 20.520 16.680 ;
      RECT 15.720 15.510 15.930 21.110 ;
      RECT 16.230 19.670 16.440 21.110 ;
      RECT 16.740 15.510 16.950 21.110 ;
      RECT 17.760 19.670 17.970 21.110 ;
      RECT 18.270 18.030 18.480 21.110 ;
      RECT 18.780 19.670 18.990 21.110 ;
      RECT 19.290 17.210 19.500 21.110 ;
      RECT 19.800 19.670 20.010 21.110 ;
      RECT 13.340 18.320 13.550 21.210 ;
      RECT 13.170 15.930 13.380 18.030 ;
      RECT 13.170 18.030 13.550 18.320 ;
      RECT 14.020 18.850 14.230 21.210 ;
      RECT 14.700 17.210 14.910 21.210 ;
      RECT 20.820 17.620 21.030 21.210 ;
      RECT 21.330 18.850 21.540 21.210 ;
      RECT 15.975 21.290 16.185 22.820 ;
      RECT 16.485 21.290 16.695 22.820 ;
      RECT 18.270 21.550 18.480 22.820 ;
      RECT 18.015 21.290 18.735 21.550 ;
      RECT 19.290 21.550 19.500 22.820 ;
      RECT 19.035 21.290 19.755 21.550 ;
      RECT 14.020 21.690 14.230 23.640 ;
      RECT 13.680 21.430 14.570 21.690 ;
      RECT 14.700 15.930 14.910 16.680 ;
      RECT 21.075 21.430 21.285 24.460 ;
      RECT 12.150 15.510 12.360 17.500 ;
      RECT 16.725 24.990 16.935 26.480 ;
      RECT 17.405 24.170 17.615 26.480 ;
      RECT 18.085 24.990 18.295 26.480 ;
      RECT 18.765 24.170 18.975 26.480 ;
      RECT 19.445 24.990 19.655 26.480 ;
      RECT 20.125 24.170 20.335 26.480 ;
      RECT 20.805 24.990 21.015 26.480 ;
      RECT 21.485 24.170 21.695 26.480 ;
      RECT 22.165 24.990 22.375 26.480 ;
      RECT 12.285 23.350 12.495 26.530 ;
      RECT 12.965 24.990 13.175 26.530 ;
      RECT 19.800 15.510 20.010 17.500 ;
      RECT 12.625 26.750 12.835 27.340 ;
      RECT 16.365 27.030 16.575 27.340 ;
      RECT 12.625 27.340 20.315 27.600 ;
      RECT 19.445 26.920 19.655 27.340 ;
      RECT 17.065 26.660 22.035 26.920 ;
      RECT 16.230 15.510 16.440 16.680 ;
      RECT 12.965 27.820 13.175 29.360 ;
      RECT 14.325 27.820 14.535 29.360 ;
      RECT 15.685 27.820 15.895 29.360 ;
      RECT 17.045 27.820 17.255 29.360 ;
      RECT 18.405 27.820 18.615 29.360 ;
      RECT 19.765 27.820 19.975 29.360 ;
      RECT 13.680 15.930 13.890 16.680 ;
      RECT 11.505 27.820 11.715 29.690 ;
      RECT 2.970 15.320 3.180 16.680 ;
      RECT 6.030 15.320 6.240 16.680 ;
      RECT 9.345 15.490 10.575 15.750 ;
      RECT 0.570 18.850 0.780 29.690 ;
      RECT 3.345 27.820 3.555 29.690 ;
      RECT 4.705 27.820 4.915 29.690 ;
      RECT 6.065 27.820 6.275 29.690 ;
      RECT 7.425 27.820 7.635 29.690 ;
      RECT 8.785 27.820 8.995 29.690 ;
      RECT 10.145 27.820 10.355 29.690 ;
      RECT 5.520 18.030 5.730 21.110 ;
      RECT 6.030 19.670 6.240 21.110 ;
      RECT 7.050 15.510 7.260 21.110 ;
      RECT 9.770 21.690 9.980 23.640 ;
      RECT 9.430 21.430 10.320 21.690 ;
      RECT 7.560 19.670 7.770 21.110 ;
      RECT 8.070 15.510 8.280 21.110 ;
      RECT 2.715 21.430 2.925 24.460 ;
      RECT 3.480 15.510 3.690 16.680 ;
      RECT 7.560 15.510 7.770 16.680 ;
      RECT 1.625 24.990 1.835 26.480 ;
      RECT 2.305 24.170 2.515 26.480 ;
      RECT 2.985 24.990 3.195 26.480 ;
      RECT 3.665 24.170 3.875 26.480 ;
      RECT 4.345 24.990 4.555 26.480 ;
      RECT 5.025 24.170 5.235 26.480 ;
      RECT 5.705 24.990 5.915 26.480 ;
      RECT 6.385 24.170 6.595 26.480 ;
      RECT 7.065 24.990 7.275 26.480 ;
      RECT 9.090 15.930 9.300 16.680 ;
      RECT 10.110 15.930 10.320 16.680 ;
      RECT 5.010 15.510 5.220 18.320 ;
      RECT 4.500 15.510 4.710 16.680 ;
      RECT 11.640 15.510 11.850 18.320 ;
      RECT 5.520 15.510 5.730 16.680 ;
      RECT 2.460 18.850 2.670 21.210 ;
      RECT 2.970 17.620 3.180 21.210 ;
      RECT 9.090 17.210 9.300 21.210 ;
      RECT 10.825 24.990 11.035 26.530 ;
      RECT 11.505 23.350 11.715 26.530 ;
      RECT 9.770 18.850 9.980 21.210 ;
      RECT 10.450 18.030 10.660 21.210 ;
      RECT 3.990 15.510 4.200 17.500 ;
      RECT 4.345 26.920 4.555 27.340 ;
      RECT 1.965 26.660 6.935 26.920 ;
      RECT 7.425 27.030 7.635 27.340 ;
      RECT 3.685 27.340 11.375 27.600 ;
      RECT 11.165 26.750 11.375 27.340 ;
      RECT 9.600 15.930 9.810 17.500 ;
      RECT 4.025 27.820 4.235 29.360 ;
      RECT 5.385 27.820 5.595 29.360 ;
      RECT 6.745 27.820 6.955 29.360 ;
      RECT 8.105 27.820 8.315 29.360 ;
      RECT 9.465 27.820 9.675 29.360 ;
      RECT 10.825 27.820 11.035 29.360 ;
      RECT 10.620 15.930 10.830 17.500 ;
      RECT 3.990 19.670 4.200 21.110 ;
      RECT 4.500 17.210 4.710 21.110 ;
      RECT 4.500 21.550 4.710 22.820 ;
      RECT 4.245 21.290 4.965 21.550 ;
      RECT 5.520 21.550 5.730 22.820 ;
      RECT 5.265 21.290 5.985 21.550 ;
      RECT 7.305 21.290 7.515 22.820 ;
      RECT 7.815 21.290 8.025 22.820 ;
      RECT 5.010 19.670 5.220 21.110 ;
      RECT 5.005 0.330 5.215 1.270 ;
      RECT 5.010 14.750 5.220 15.060 ;
      RECT 3.990 13.110 4.200 15.060 ;
      RECT 4.980 1.270 5.240 1.530 ;
      RECT 4.090 11.070 4.300 11.970 ;
      RECT 4.600 9.430 4.810 11.970 ;
      RECT 5.110 11.070 5.320 11.970 ;
      RECT 5.620 9.430 5.830 11.970 ;
      RECT 6.130 11.070 6.340 11.970 ;
      RECT 6.640 9.430 6.850 11.970 ;
      RECT 7.150 11.070 7.360 11.970 ;
      RECT 11.640 10.250 11.850 11.970 ;
      RECT 8.050 10.250 8.260 12.610 ;
      RECT 8.560 9.430 8.770 12.610 ;
      RECT 9.070 10.250 9.280 12.610 ;
      RECT 9.580 9.430 10.050 9.720 ;
      RECT 9.580 9.720 9.790 12.610 ;
      RECT 9.840 8.150 10.050 9.430 ;
      RECT 10.090 10.250 10.300 12.610 ;
      RECT 5.110 12.490 5.320 13.400 ;
      RECT 3.325 12.230 7.105 12.490 ;
      RECT 9.070 13.090 9.280 15.040 ;
      RECT 8.305 12.830 10.045 13.090 ;
      RECT 4.980 2.350 5.240 3.690 ;
      RECT 5.005 4.770 5.215 5.560 ;
      RECT 4.980 4.510 5.240 4.770 ;
      RECT 3.315 5.270 3.525 6.840 ;
      RECT 9.585 7.710 10.815 7.970 ;
      RECT 10.095 5.270 10.305 7.710 ;
      RECT 3.570 7.040 3.780 8.900 ;
      RECT 9.330 8.150 9.540 8.900 ;
      RECT 10.350 8.150 10.560 8.900 ;
      RECT 7.955 5.270 8.165 9.720 ;
      RECT 10.860 8.150 11.070 9.720 ;
      RECT 3.060 7.040 3.270 10.540 ;
      RECT 3.070 11.070 3.280 11.970 ;
      RECT 3.580 9.430 3.790 11.970 ;
      RECT 18.680 15.040 19.035 15.060 ;
      RECT 16.895 12.230 20.675 12.490 ;
      RECT 18.680 14.750 18.990 15.040 ;
      RECT 19.800 13.110 20.010 15.060 ;
      RECT 18.680 12.490 18.890 14.750 ;
      RECT 20.220 7.040 20.430 8.900 ;
      RECT 13.185 7.710 14.415 7.970 ;
      RECT 13.695 5.270 13.905 7.710 ;
      RECT 13.700 10.250 13.910 12.610 ;
      RECT 14.210 9.720 14.420 12.610 ;
      RECT 13.950 8.150 14.160 9.430 ;
      RECT 13.950 9.430 14.420 9.720 ;
      RECT 14.720 10.250 14.930 12.610 ;
      RECT 15.230 9.430 15.440 12.610 ;
      RECT 15.740 10.250 15.950 12.610 ;
      RECT 17.540 3.430 17.800 4.770 ;
      RECT 14.720 13.090 14.930 13.400 ;
      RECT 13.955 12.830 15.695 13.090 ;
      RECT 12.930 8.150 13.140 9.720 ;
      RECT 15.835 5.270 16.045 9.720 ;
      RECT 20.475 5.270 20.685 6.840 ;
      RECT 20.730 7.040 20.940 10.540 ;
      RECT 12.150 8.610 12.360 11.970 ;
      RECT 16.640 11.070 16.850 11.970 ;
      RECT 17.150 9.430 17.360 11.970 ;
      RECT 17.660 11.070 17.870 11.970 ;
      RECT 18.170 9.430 18.380 11.970 ;
      RECT 18.680 11.070 18.890 11.970 ;
      RECT 19.190 9.430 19.400 11.970 ;
      RECT 19.700 11.070 19.910 11.970 ;
      RECT 20.210 9.430 20.420 11.970 ;
      RECT 20.720 11.070 20.930 11.970 ;
      RECT 17.540 1.270 17.800 2.610 ;
      RECT 13.440 8.150 13.650 8.900 ;
      RECT 14.460 8.150 14.670 8.900 ;
    LAYER Metal2 ;
      RECT 0.140 5.315 5.255 5.515 ;
      RECT 10.055 5.315 20.725 5.515 ;
      RECT 3.275 6.135 13.945 6.335 ;
      RECT 0.820 8.655 3.820 8.855 ;
      RECT 9.290 8.655 14.710 8.855 ;
      RECT 20.180 8.655 23.180 8.855 ;
      RECT 1.740 9.475 11.110 9.675 ;
      RECT 12.890 9.475 22.260 9.675 ;
      RECT 0.530 10.295 23.470 10.495 ;
      RECT 3.030 11.115 7.400 11.315 ;
      RECT 16.600 11.115 20.970 11.315 ;
      RECT 3.950 13.155 20.050 13.355 ;
      RECT 0.820 13.975 14.185 14.175 ;
      RECT 3.950 14.795 20.050 14.995 ;
      RECT 0.530 16.435 23.470 16.635 ;
      RECT 3.950 17.255 20.050 17.455 ;
      RECT 2.510 17.665 3.230 17.865 ;
      RECT 20.770 17.665 21.490 17.865 ;
      RECT 3.950 18.075 20.050 18.275 ;
      RECT 0.530 18.895 23.470 19.095 ;
      RECT 3.950 19.715 20.050 19.915 ;
      RECT 0.820 21.755 19.540 21.955 ;
      RECT 4.460 22.575 23.180 22.775 ;
      RECT 0.140 23.395 14.270 23.595 ;
      RECT 1.740 24.215 6.635 24.415 ;
      RECT 17.365 24.215 22.260 24.415 ;
      RECT 0.530 25.035 23.470 25.235 ;
      RECT 0.140 27.075 19.695 27.275 ;
      RECT 3.985 29.115 20.015 29.315 ;
  END
END dr_csl_saff

END LIBRARY
