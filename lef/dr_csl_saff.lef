VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dr_csl_saff
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 23.325 BY 36.655 ;
  SYMMETRY X Y ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 6.135 0.820 6.335 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 31.175 0.820 31.375 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.505 31.995 23.325 32.195 ;
    END
  END DB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 19.305 0.820 19.505 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.505 19.715 23.325 19.915 ;
    END
  END QB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 23.325 0.330 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 36.115 23.325 36.655 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 11.280 8.220 12.000 8.480 ;
      RECT 11.535 8.670 11.745 10.660 ;
      RECT 11.550 15.280 11.760 18.390 ;
      RECT 9.750 16.100 9.960 18.360 ;
      RECT 13.350 16.100 13.560 18.360 ;
      RECT 8.205 17.690 8.415 19.960 ;
      RECT 15.405 17.690 15.615 19.960 ;
      RECT 7.695 17.690 7.905 20.780 ;
      RECT 14.895 17.690 15.105 20.780 ;
      RECT 7.285 16.100 7.495 22.010 ;
      RECT 15.815 16.100 16.025 22.010 ;
      RECT 0.180 0.330 0.390 22.160 ;
      RECT 22.935 0.330 23.145 22.160 ;
      RECT 0.000 0.000 23.325 0.330 ;
      RECT 1.740 6.910 1.950 27.740 ;
      RECT 21.375 7.730 21.585 28.560 ;
      RECT 2.660 33.080 18.510 33.340 ;
      RECT 0.570 5.270 0.780 35.920 ;
      RECT 22.545 5.270 22.755 35.920 ;
      RECT 0.000 36.115 23.325 36.655 ;
      RECT 12.840 18.360 14.070 18.620 ;
      RECT 16.900 30.850 17.790 31.110 ;
      RECT 11.840 33.560 12.050 36.115 ;
      RECT 13.200 33.560 13.410 36.115 ;
      RECT 14.560 33.560 14.770 36.115 ;
      RECT 15.920 33.560 16.130 36.115 ;
      RECT 17.280 33.560 17.490 36.115 ;
      RECT 18.640 33.560 18.850 36.115 ;
      RECT 19.420 33.560 19.630 36.115 ;
      RECT 20.780 33.560 20.990 36.115 ;
      RECT 16.900 31.110 17.110 33.080 ;
      RECT 22.935 22.540 23.145 36.115 ;
      RECT 13.300 22.540 13.510 24.030 ;
      RECT 13.980 21.310 14.325 22.010 ;
      RECT 13.980 22.010 14.190 24.030 ;
      RECT 14.115 18.800 14.325 21.310 ;
      RECT 14.660 22.540 14.870 24.030 ;
      RECT 15.340 21.310 15.550 24.030 ;
      RECT 16.020 22.540 16.230 24.030 ;
      RECT 16.700 21.310 16.910 24.030 ;
      RECT 17.380 22.540 17.590 24.030 ;
      RECT 18.160 22.540 18.370 24.080 ;
      RECT 18.670 19.260 18.880 24.080 ;
      RECT 18.415 24.300 18.625 25.280 ;
      RECT 19.080 21.310 19.290 25.280 ;
      RECT 12.280 24.210 17.250 24.470 ;
      RECT 14.320 24.470 14.530 26.100 ;
      RECT 12.585 18.800 12.795 19.550 ;
      RECT 13.095 18.800 13.305 22.010 ;
      RECT 11.940 27.450 12.150 30.530 ;
      RECT 12.450 29.090 12.660 30.530 ;
      RECT 12.960 27.450 13.170 30.530 ;
      RECT 13.740 29.090 13.950 30.530 ;
      RECT 14.250 27.450 14.460 30.530 ;
      RECT 14.760 29.090 14.970 30.530 ;
      RECT 15.270 27.450 15.480 30.530 ;
      RECT 15.780 29.090 15.990 30.530 ;
      RECT 16.560 27.450 16.770 30.630 ;
      RECT 17.240 26.630 17.450 30.630 ;
      RECT 17.920 27.450 18.130 30.630 ;
      RECT 12.195 30.710 12.405 32.240 ;
      RECT 12.705 30.710 12.915 32.240 ;
      RECT 13.995 30.710 14.715 30.970 ;
      RECT 13.995 30.970 14.205 32.240 ;
      RECT 15.015 30.710 15.735 30.970 ;
      RECT 15.015 30.970 15.225 32.240 ;
      RECT 13.605 18.800 13.815 19.550 ;
      RECT 19.760 32.770 19.970 33.080 ;
      RECT 19.760 33.080 20.650 33.340 ;
      RECT 12.520 33.560 12.730 35.100 ;
      RECT 13.880 33.560 14.090 35.100 ;
      RECT 15.240 33.560 15.450 35.100 ;
      RECT 16.600 33.560 16.810 35.100 ;
      RECT 17.960 33.560 18.170 35.100 ;
      RECT 22.155 29.090 22.365 35.100 ;
      RECT 11.805 18.650 12.015 19.550 ;
      RECT 20.100 33.560 20.310 35.920 ;
      RECT 11.940 22.540 12.150 24.030 ;
      RECT 12.620 21.310 12.830 24.030 ;
      RECT 7.760 33.560 7.970 36.115 ;
      RECT 9.120 33.560 9.330 36.115 ;
      RECT 10.480 33.560 10.690 36.115 ;
      RECT 5.520 30.850 6.410 31.110 ;
      RECT 5.520 31.110 5.730 33.080 ;
      RECT 10.140 32.770 10.350 33.080 ;
      RECT 9.240 18.360 10.470 18.620 ;
      RECT 0.180 22.540 0.390 36.115 ;
      RECT 2.320 33.560 2.530 36.115 ;
      RECT 3.680 33.560 3.890 36.115 ;
      RECT 5.040 33.560 5.250 36.115 ;
      RECT 6.400 33.560 6.610 36.115 ;
      RECT 7.760 21.310 7.970 24.030 ;
      RECT 8.440 22.540 8.650 24.030 ;
      RECT 9.120 21.310 9.705 22.010 ;
      RECT 9.495 18.800 9.705 21.310 ;
      RECT 9.120 22.010 9.330 24.030 ;
      RECT 4.430 22.540 4.640 24.080 ;
      RECT 4.940 19.260 5.150 24.080 ;
      RECT 9.800 22.540 10.010 24.030 ;
      RECT 5.180 27.450 5.390 30.630 ;
      RECT 5.860 26.630 6.070 30.630 ;
      RECT 6.540 27.450 6.750 30.630 ;
      RECT 10.480 21.310 10.725 22.010 ;
      RECT 10.480 22.010 10.690 24.030 ;
      RECT 10.515 18.800 10.725 21.310 ;
      RECT 4.020 21.310 4.230 25.280 ;
      RECT 4.685 24.300 4.895 25.280 ;
      RECT 7.575 30.710 8.295 30.970 ;
      RECT 7.575 30.970 7.785 32.240 ;
      RECT 8.595 30.710 9.315 30.970 ;
      RECT 8.595 30.970 8.805 32.240 ;
      RECT 10.395 30.710 10.605 32.240 ;
      RECT 10.905 30.710 11.115 32.240 ;
      RECT 11.160 22.540 11.370 24.030 ;
      RECT 11.295 18.650 11.505 20.780 ;
      RECT 6.060 24.210 11.030 24.470 ;
      RECT 8.100 24.470 8.310 26.100 ;
      RECT 8.985 18.800 9.195 19.550 ;
      RECT 10.005 18.800 10.215 19.550 ;
      RECT 5.720 22.540 5.930 24.030 ;
      RECT 0.960 29.090 1.170 35.100 ;
      RECT 3.000 33.560 3.210 35.100 ;
      RECT 4.360 33.560 4.570 35.100 ;
      RECT 5.720 33.560 5.930 35.100 ;
      RECT 7.080 33.560 7.290 35.100 ;
      RECT 8.440 33.560 8.650 35.100 ;
      RECT 9.800 33.560 10.010 35.100 ;
      RECT 11.160 33.560 11.370 35.100 ;
      RECT 7.320 29.090 7.530 30.530 ;
      RECT 7.830 27.450 8.040 30.530 ;
      RECT 8.340 29.090 8.550 30.530 ;
      RECT 8.850 27.450 9.060 30.530 ;
      RECT 9.360 29.090 9.570 30.530 ;
      RECT 10.140 27.450 10.350 30.530 ;
      RECT 10.650 29.090 10.860 30.530 ;
      RECT 11.160 27.450 11.370 30.530 ;
      RECT 6.400 21.310 6.610 24.030 ;
      RECT 7.080 22.540 7.290 24.030 ;
      RECT 4.660 0.330 4.870 1.270 ;
      RECT 11.280 6.910 11.490 8.220 ;
      RECT 4.635 1.270 4.895 1.530 ;
      RECT 8.865 11.190 9.075 12.100 ;
      RECT 7.335 12.100 11.115 12.360 ;
      RECT 7.080 12.620 7.290 13.520 ;
      RECT 8.100 12.620 8.310 13.520 ;
      RECT 9.120 12.620 9.330 13.520 ;
      RECT 10.140 12.620 10.350 13.520 ;
      RECT 11.160 12.620 11.370 13.520 ;
      RECT 4.770 11.980 4.980 13.930 ;
      RECT 5.790 11.980 6.000 13.930 ;
      RECT 7.590 12.620 7.800 13.930 ;
      RECT 8.610 12.620 8.820 13.930 ;
      RECT 9.630 12.620 9.840 13.930 ;
      RECT 10.650 12.620 10.860 13.930 ;
      RECT 4.260 11.980 4.470 14.750 ;
      RECT 5.280 11.980 5.490 14.750 ;
      RECT 6.300 11.980 6.510 14.750 ;
      RECT 3.850 13.230 4.060 17.210 ;
      RECT 7.950 16.100 8.160 17.490 ;
      RECT 6.420 6.910 6.630 8.220 ;
      RECT 6.420 8.220 7.140 8.480 ;
      RECT 7.440 6.910 7.650 8.220 ;
      RECT 7.440 8.220 8.160 8.480 ;
      RECT 10.260 6.910 10.470 8.220 ;
      RECT 10.260 8.220 10.980 8.480 ;
      RECT 4.635 2.350 4.895 3.690 ;
      RECT 3.600 8.650 4.830 8.910 ;
      RECT 4.110 6.090 4.320 8.650 ;
      RECT 3.345 9.090 3.555 9.840 ;
      RECT 4.365 9.090 4.575 9.840 ;
      RECT 5.655 8.220 6.120 8.480 ;
      RECT 5.655 8.480 5.865 9.840 ;
      RECT 6.165 8.670 6.375 9.840 ;
      RECT 7.185 8.670 7.395 9.840 ;
      RECT 8.205 8.670 8.415 9.840 ;
      RECT 8.715 8.480 8.925 9.840 ;
      RECT 8.460 8.220 8.925 8.480 ;
      RECT 9.495 8.220 9.960 8.480 ;
      RECT 9.495 8.480 9.705 9.840 ;
      RECT 10.005 8.670 10.215 9.840 ;
      RECT 11.025 8.670 11.235 9.840 ;
      RECT 3.855 9.090 4.065 10.660 ;
      RECT 6.675 8.670 6.885 10.660 ;
      RECT 4.660 4.770 4.870 5.560 ;
      RECT 4.635 4.510 4.895 4.770 ;
      RECT 7.695 8.670 7.905 11.480 ;
      RECT 10.515 8.670 10.725 11.480 ;
      RECT 4.875 9.090 5.085 10.370 ;
      RECT 5.025 10.660 5.235 11.500 ;
      RECT 4.875 10.370 5.235 10.660 ;
      RECT 4.515 11.500 6.255 11.760 ;
      RECT 14.490 12.620 14.700 13.930 ;
      RECT 15.000 12.620 15.210 13.930 ;
      RECT 15.510 12.620 15.720 13.930 ;
      RECT 16.020 12.620 16.230 13.930 ;
      RECT 17.310 11.980 17.520 13.930 ;
      RECT 18.330 11.980 18.540 13.930 ;
      RECT 17.445 8.670 17.655 10.660 ;
      RECT 17.190 6.090 17.400 8.480 ;
      RECT 17.195 3.430 17.455 4.770 ;
      RECT 16.800 11.980 17.010 14.750 ;
      RECT 17.820 11.980 18.030 14.750 ;
      RECT 18.840 11.980 19.050 14.750 ;
      RECT 20.165 6.090 20.375 15.570 ;
      RECT 14.355 8.670 14.565 11.480 ;
      RECT 19.250 13.230 19.460 17.210 ;
      RECT 15.135 8.670 15.345 11.480 ;
      RECT 15.150 16.100 15.360 17.490 ;
      RECT 19.755 9.090 19.965 11.480 ;
      RECT 18.480 8.650 19.710 8.910 ;
      RECT 18.990 6.090 19.200 8.650 ;
      RECT 16.935 8.670 17.145 11.500 ;
      RECT 17.565 11.190 17.775 11.500 ;
      RECT 16.935 11.500 18.945 11.760 ;
      RECT 18.735 9.090 18.945 11.500 ;
      RECT 17.195 1.270 17.455 2.610 ;
      RECT 13.725 10.660 13.935 12.100 ;
      RECT 12.195 12.100 15.975 12.360 ;
      RECT 13.335 8.670 13.545 10.370 ;
      RECT 13.335 10.370 13.935 10.660 ;
      RECT 13.590 6.910 13.800 8.480 ;
      RECT 12.045 8.670 12.255 9.840 ;
      RECT 12.555 8.480 12.765 9.840 ;
      RECT 12.300 8.220 12.765 8.480 ;
      RECT 13.845 8.670 14.055 9.840 ;
      RECT 15.645 8.670 15.855 9.840 ;
      RECT 18.225 9.090 18.435 9.840 ;
      RECT 19.245 9.090 19.455 9.840 ;
      RECT 14.100 6.910 14.310 8.480 ;
      RECT 15.390 6.910 15.600 8.480 ;
      RECT 15.900 6.910 16.110 8.480 ;
      RECT 16.155 8.670 16.365 10.660 ;
      RECT 11.940 12.620 12.150 13.930 ;
      RECT 12.450 12.620 12.660 13.930 ;
      RECT 12.960 12.620 13.170 13.930 ;
      RECT 13.470 12.620 13.680 13.930 ;
      RECT 13.980 12.620 14.190 13.930 ;
    LAYER Metal2 ;
      RECT 0.530 5.315 22.795 5.515 ;
      RECT 0.820 6.135 20.415 6.335 ;
      RECT 1.700 6.955 16.930 7.155 ;
      RECT 6.380 7.775 21.625 7.975 ;
      RECT 0.140 9.595 23.185 9.795 ;
      RECT 1.700 10.415 17.695 10.615 ;
      RECT 5.615 11.235 21.625 11.435 ;
      RECT 7.040 13.275 11.410 13.475 ;
      RECT 12.410 13.275 19.500 13.475 ;
      RECT 3.810 13.685 10.900 13.885 ;
      RECT 11.900 13.685 16.270 13.885 ;
      RECT 0.140 14.505 23.185 14.705 ;
      RECT 11.510 15.325 20.415 15.525 ;
      RECT 9.710 16.145 19.500 16.345 ;
      RECT 3.810 16.965 13.600 17.165 ;
      RECT 0.820 19.305 8.455 19.505 ;
      RECT 8.945 19.305 13.855 19.505 ;
      RECT 14.855 19.715 22.505 19.915 ;
      RECT 0.140 20.535 23.185 20.735 ;
      RECT 12.545 21.355 19.330 21.555 ;
      RECT 3.980 21.765 10.765 21.965 ;
      RECT 0.140 22.585 23.185 22.785 ;
      RECT 18.375 24.625 19.330 24.825 ;
      RECT 3.980 25.035 4.935 25.235 ;
      RECT 0.530 25.855 22.795 26.055 ;
      RECT 0.140 26.675 23.185 26.875 ;
      RECT 1.700 27.495 18.170 27.695 ;
      RECT 5.140 28.315 21.625 28.515 ;
      RECT 0.920 29.135 22.405 29.335 ;
      RECT 0.820 31.175 15.265 31.375 ;
      RECT 8.045 31.995 22.505 32.195 ;
      RECT 0.530 32.815 22.795 33.015 ;
      RECT 0.920 34.855 22.405 35.055 ;
      RECT 0.530 35.675 22.795 35.875 ;
  END
END dr_csl_saff

END LIBRARY
