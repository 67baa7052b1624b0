VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dr_csl_saff
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 24.550 BY 33.260 ;
  SYMMETRY X Y ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 16.025 0.820 16.225 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 23.965 0.820 24.165 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.730 24.785 24.550 24.985 ;
    END
  END DB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 9.885 0.820 10.085 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.730 10.295 24.550 10.495 ;
    END
  END QB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 24.550 0.330 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 32.720 24.550 33.260 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 12.110 11.070 12.320 14.020 ;
      RECT 5.195 15.140 5.405 17.090 ;
      RECT 9.035 14.540 9.245 17.090 ;
      RECT 15.185 14.540 15.395 17.090 ;
      RECT 19.025 15.140 19.235 17.090 ;
      RECT 6.755 15.160 6.965 17.270 ;
      RECT 7.775 15.160 7.985 17.270 ;
      RECT 10.325 15.160 10.535 17.530 ;
      RECT 10.835 15.160 11.045 17.530 ;
      RECT 12.365 14.280 12.575 17.530 ;
      RECT 13.895 15.160 14.105 17.530 ;
      RECT 14.405 15.160 14.615 17.530 ;
      RECT 16.445 15.160 16.655 17.270 ;
      RECT 17.465 15.160 17.675 17.270 ;
      RECT 4.205 15.980 4.415 17.700 ;
      RECT 20.525 15.980 20.735 17.700 ;
      RECT 12.110 17.720 12.320 19.710 ;
      RECT 11.720 15.160 11.930 20.530 ;
      RECT 13.010 15.160 13.220 20.530 ;
      RECT 22.990 10.250 23.200 20.530 ;
      RECT 0.960 0.330 1.170 21.500 ;
      RECT 23.770 0.330 23.980 21.500 ;
      RECT 0.000 0.000 24.550 0.330 ;
      RECT 1.740 9.840 1.950 22.170 ;
      RECT 2.520 6.090 2.730 27.890 ;
      RECT 22.210 5.270 22.420 28.300 ;
      RECT 0.180 5.270 0.390 32.390 ;
      RECT 0.000 32.720 24.550 33.260 ;
      RECT 16.445 17.270 17.165 17.530 ;
      RECT 20.015 17.700 21.245 17.960 ;
      RECT 17.465 17.270 18.185 17.530 ;
      RECT 24.160 21.060 24.370 32.720 ;
      RECT 19.760 18.140 19.970 19.710 ;
      RECT 20.780 18.140 20.990 19.710 ;
      RECT 15.680 17.270 16.145 17.530 ;
      RECT 15.680 17.530 15.890 18.890 ;
      RECT 12.620 17.720 12.830 20.530 ;
      RECT 16.190 17.720 16.400 18.890 ;
      RECT 17.720 17.720 17.930 20.530 ;
      RECT 17.210 17.720 17.420 18.890 ;
      RECT 18.230 17.720 18.440 18.890 ;
      RECT 18.740 17.530 18.950 18.890 ;
      RECT 18.485 17.270 18.950 17.530 ;
      RECT 13.640 17.720 13.850 23.320 ;
      RECT 14.150 21.880 14.360 23.320 ;
      RECT 14.660 17.720 14.870 23.320 ;
      RECT 15.680 21.880 15.890 23.320 ;
      RECT 16.190 19.420 16.400 23.320 ;
      RECT 16.700 21.880 16.910 23.320 ;
      RECT 17.210 20.240 17.420 23.320 ;
      RECT 17.720 21.880 17.930 23.320 ;
      RECT 18.740 19.420 18.950 23.420 ;
      RECT 19.420 21.060 19.630 23.420 ;
      RECT 20.100 20.240 20.310 23.420 ;
      RECT 21.120 20.240 21.330 23.420 ;
      RECT 21.630 21.060 21.840 23.420 ;
      RECT 13.895 23.500 14.105 25.030 ;
      RECT 14.405 23.500 14.615 25.030 ;
      RECT 15.935 23.500 16.655 23.760 ;
      RECT 15.935 23.760 16.145 25.030 ;
      RECT 16.955 23.500 17.675 23.760 ;
      RECT 16.955 23.760 17.165 25.030 ;
      RECT 21.375 23.640 21.585 25.030 ;
      RECT 13.095 25.560 13.305 26.130 ;
      RECT 16.595 25.560 16.805 25.960 ;
      RECT 19.080 23.640 19.970 23.900 ;
      RECT 19.080 23.900 19.290 25.850 ;
      RECT 14.555 25.960 19.525 26.220 ;
      RECT 19.080 25.850 19.315 25.960 ;
      RECT 20.270 18.140 20.480 18.890 ;
      RECT 14.895 26.400 15.105 28.300 ;
      RECT 16.255 26.400 16.465 28.300 ;
      RECT 17.615 26.400 17.825 28.300 ;
      RECT 18.975 26.400 19.185 28.300 ;
      RECT 21.290 18.140 21.500 18.890 ;
      RECT 12.755 26.350 12.965 28.710 ;
      RECT 13.435 26.350 13.645 29.530 ;
      RECT 12.365 21.880 12.575 30.350 ;
      RECT 12.755 29.240 12.965 31.600 ;
      RECT 13.435 30.060 13.645 31.600 ;
      RECT 14.115 29.240 14.425 29.530 ;
      RECT 14.115 29.530 14.325 31.600 ;
      RECT 14.215 26.400 14.425 29.240 ;
      RECT 14.795 30.060 15.005 31.600 ;
      RECT 15.475 29.240 15.785 29.530 ;
      RECT 15.475 29.530 15.685 31.600 ;
      RECT 15.575 26.400 15.785 29.240 ;
      RECT 16.155 30.060 16.365 31.600 ;
      RECT 16.835 29.240 17.145 29.530 ;
      RECT 16.835 29.530 17.045 31.600 ;
      RECT 16.935 26.400 17.145 29.240 ;
      RECT 17.515 30.060 17.725 31.600 ;
      RECT 18.195 29.240 18.505 29.530 ;
      RECT 18.195 29.530 18.405 31.600 ;
      RECT 18.295 26.400 18.505 29.240 ;
      RECT 18.875 30.060 19.085 31.600 ;
      RECT 19.555 29.240 19.865 29.530 ;
      RECT 19.555 29.530 19.765 31.600 ;
      RECT 19.655 26.400 19.865 29.240 ;
      RECT 20.235 30.060 20.445 31.600 ;
      RECT 20.915 29.240 21.125 31.600 ;
      RECT 14.150 17.720 14.360 18.890 ;
      RECT 16.495 32.080 16.705 32.390 ;
      RECT 13.095 31.820 20.785 32.080 ;
      RECT 16.700 17.720 16.910 19.710 ;
      RECT 0.570 21.060 0.780 32.720 ;
      RECT 3.695 17.700 4.925 17.960 ;
      RECT 7.775 17.270 8.495 17.530 ;
      RECT 6.755 17.270 7.475 17.530 ;
      RECT 10.070 17.720 10.280 23.320 ;
      RECT 10.580 21.880 10.790 23.320 ;
      RECT 4.970 23.640 5.860 23.900 ;
      RECT 4.970 23.900 5.180 25.850 ;
      RECT 11.635 25.560 11.845 26.130 ;
      RECT 11.090 17.720 11.300 23.320 ;
      RECT 5.415 25.960 10.385 26.220 ;
      RECT 7.455 25.560 7.665 25.960 ;
      RECT 5.990 17.270 6.455 17.530 ;
      RECT 5.990 17.530 6.200 18.890 ;
      RECT 6.500 17.720 6.710 18.890 ;
      RECT 5.755 26.400 5.965 28.300 ;
      RECT 7.115 26.400 7.325 28.300 ;
      RECT 8.475 26.400 8.685 28.300 ;
      RECT 9.835 26.400 10.045 28.300 ;
      RECT 3.950 18.140 4.160 20.530 ;
      RECT 7.010 17.720 7.220 20.530 ;
      RECT 7.520 17.720 7.730 18.890 ;
      RECT 8.540 17.720 8.750 18.890 ;
      RECT 9.050 17.530 9.260 18.890 ;
      RECT 8.795 17.270 9.260 17.530 ;
      RECT 11.975 26.350 12.185 28.710 ;
      RECT 10.580 17.720 10.790 18.890 ;
      RECT 11.295 26.350 11.505 29.530 ;
      RECT 3.100 21.060 3.310 23.420 ;
      RECT 3.610 21.880 3.820 23.420 ;
      RECT 3.815 29.240 4.025 31.600 ;
      RECT 4.495 30.060 4.705 31.600 ;
      RECT 5.175 29.530 5.385 31.600 ;
      RECT 5.075 26.400 5.285 29.240 ;
      RECT 5.075 29.240 5.385 29.530 ;
      RECT 5.855 30.060 6.065 31.600 ;
      RECT 6.535 29.530 6.745 31.600 ;
      RECT 6.435 26.400 6.645 29.240 ;
      RECT 6.435 29.240 6.745 29.530 ;
      RECT 7.215 30.060 7.425 31.600 ;
      RECT 7.895 29.530 8.105 31.600 ;
      RECT 7.795 26.400 8.005 29.240 ;
      RECT 7.795 29.240 8.105 29.530 ;
      RECT 8.575 30.060 8.785 31.600 ;
      RECT 9.255 29.530 9.465 31.600 ;
      RECT 9.155 26.400 9.365 29.240 ;
      RECT 9.155 29.240 9.465 29.530 ;
      RECT 9.935 30.060 10.145 31.600 ;
      RECT 10.615 29.530 10.825 31.600 ;
      RECT 10.515 26.400 10.725 29.240 ;
      RECT 10.515 29.240 10.825 29.530 ;
      RECT 11.295 30.060 11.505 31.600 ;
      RECT 11.975 29.240 12.185 31.600 ;
      RECT 4.630 20.240 5.180 20.530 ;
      RECT 4.630 20.530 4.840 23.420 ;
      RECT 4.970 18.140 5.180 20.240 ;
      RECT 5.310 21.060 5.520 23.420 ;
      RECT 5.990 19.420 6.200 23.420 ;
      RECT 8.030 17.720 8.240 19.710 ;
      RECT 3.440 18.140 3.650 18.890 ;
      RECT 4.460 18.140 4.670 18.890 ;
      RECT 7.010 21.880 7.220 23.320 ;
      RECT 7.520 20.240 7.730 23.320 ;
      RECT 3.355 23.640 3.565 25.030 ;
      RECT 7.265 23.500 7.985 23.760 ;
      RECT 7.265 23.760 7.475 25.030 ;
      RECT 8.285 23.500 9.005 23.760 ;
      RECT 8.285 23.760 8.495 25.030 ;
      RECT 10.325 23.500 10.535 25.030 ;
      RECT 10.835 23.500 11.045 25.030 ;
      RECT 8.030 21.880 8.240 23.320 ;
      RECT 7.555 32.080 7.765 32.390 ;
      RECT 4.155 31.820 11.845 32.080 ;
      RECT 8.540 19.420 8.750 23.320 ;
      RECT 9.050 21.880 9.260 23.320 ;
      RECT 5.450 1.270 5.710 1.530 ;
      RECT 5.475 0.330 5.685 1.270 ;
      RECT 4.685 14.880 6.425 15.140 ;
      RECT 7.505 14.280 11.285 14.540 ;
      RECT 8.270 11.890 8.480 14.020 ;
      RECT 8.780 12.710 8.990 14.020 ;
      RECT 9.290 11.890 9.500 14.020 ;
      RECT 9.800 12.710 10.010 14.020 ;
      RECT 10.310 11.890 10.520 14.020 ;
      RECT 10.820 12.710 11.030 14.020 ;
      RECT 11.330 11.890 11.540 14.020 ;
      RECT 5.450 2.350 5.710 3.690 ;
      RECT 4.430 11.070 4.640 14.660 ;
      RECT 4.940 12.710 5.150 14.660 ;
      RECT 5.450 11.070 5.660 14.660 ;
      RECT 5.960 12.710 6.170 14.660 ;
      RECT 6.470 11.070 6.680 14.660 ;
      RECT 5.475 4.770 5.685 5.560 ;
      RECT 5.450 4.510 5.710 4.770 ;
      RECT 9.410 5.270 9.620 6.840 ;
      RECT 10.700 7.710 11.930 7.970 ;
      RECT 11.210 5.270 11.420 7.710 ;
      RECT 10.955 8.150 11.165 9.310 ;
      RECT 11.975 8.150 12.185 9.310 ;
      RECT 10.445 8.150 10.655 10.130 ;
      RECT 11.465 8.150 11.675 10.130 ;
      RECT 9.665 7.040 9.875 10.540 ;
      RECT 9.155 7.040 9.365 11.360 ;
      RECT 7.250 11.890 7.460 14.020 ;
      RECT 7.760 12.710 7.970 14.020 ;
      RECT 13.655 14.280 17.435 14.540 ;
      RECT 18.515 14.880 20.255 15.140 ;
      RECT 13.400 11.890 13.610 14.020 ;
      RECT 13.910 12.710 14.120 14.020 ;
      RECT 14.420 11.890 14.630 14.020 ;
      RECT 14.930 12.710 15.140 14.020 ;
      RECT 15.440 11.890 15.650 14.020 ;
      RECT 15.950 12.710 16.160 14.020 ;
      RECT 16.460 11.890 16.670 14.020 ;
      RECT 16.970 12.710 17.180 14.020 ;
      RECT 17.480 11.890 17.690 14.020 ;
      RECT 12.755 8.150 12.965 9.310 ;
      RECT 13.775 8.150 13.985 9.310 ;
      RECT 18.010 1.270 18.270 2.610 ;
      RECT 13.010 7.710 14.240 7.970 ;
      RECT 13.520 5.270 13.730 7.710 ;
      RECT 13.265 8.150 13.475 10.130 ;
      RECT 18.260 11.070 18.470 14.660 ;
      RECT 18.770 12.710 18.980 14.660 ;
      RECT 19.280 11.070 19.490 14.660 ;
      RECT 19.790 12.710 20.000 14.660 ;
      RECT 20.300 11.070 20.510 14.660 ;
      RECT 14.285 8.150 14.495 10.130 ;
      RECT 18.010 3.430 18.270 4.770 ;
      RECT 15.065 7.040 15.275 10.540 ;
      RECT 15.320 5.270 15.530 6.840 ;
      RECT 15.575 7.040 15.785 11.360 ;
      RECT 12.620 9.840 12.830 14.020 ;
    LAYER Metal2 ;
      RECT 0.140 5.315 5.725 5.515 ;
      RECT 11.170 5.315 22.460 5.515 ;
      RECT 2.480 6.135 13.770 6.335 ;
      RECT 12.715 8.655 22.460 8.855 ;
      RECT 2.480 9.065 12.225 9.265 ;
      RECT 0.820 9.885 9.915 10.085 ;
      RECT 10.405 9.885 14.535 10.085 ;
      RECT 15.025 10.295 23.730 10.495 ;
      RECT 0.920 11.115 24.020 11.315 ;
      RECT 7.210 11.935 11.580 12.135 ;
      RECT 13.360 11.935 17.730 12.135 ;
      RECT 13.870 12.755 22.460 12.955 ;
      RECT 2.480 13.165 11.070 13.365 ;
      RECT 5.155 15.205 18.225 15.405 ;
      RECT 0.820 16.025 20.775 16.225 ;
      RECT 6.715 16.845 19.785 17.045 ;
      RECT 0.920 18.645 24.020 18.845 ;
      RECT 4.590 19.465 21.030 19.665 ;
      RECT 3.910 20.285 20.350 20.485 ;
      RECT 21.080 20.285 23.240 20.485 ;
      RECT 0.530 21.105 24.410 21.305 ;
      RECT 1.700 21.925 3.860 22.125 ;
      RECT 6.970 21.925 17.970 22.125 ;
      RECT 0.820 23.965 17.715 24.165 ;
      RECT 21.335 23.965 22.460 24.165 ;
      RECT 2.480 24.785 3.605 24.985 ;
      RECT 7.225 24.785 23.730 24.985 ;
      RECT 0.140 25.605 19.330 25.805 ;
      RECT 2.480 27.645 10.085 27.845 ;
      RECT 14.855 28.055 22.460 28.255 ;
      RECT 0.140 28.465 13.005 28.665 ;
      RECT 0.530 29.285 24.410 29.485 ;
      RECT 4.455 30.105 20.485 30.305 ;
      RECT 0.140 32.145 16.745 32.345 ;
  END
END dr_csl_saff

END LIBRARY
