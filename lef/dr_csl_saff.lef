VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dr_csl_saff
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 23.325 BY 36.215 ;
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
        RECT 0.000 30.735 0.820 30.935 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.505 31.555 23.325 31.755 ;
    END
  END DB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 18.865 0.820 19.065 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.505 19.275 23.325 19.475 ;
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
        RECT 0.000 35.675 23.325 36.215 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 11.280 8.220 12.000 8.480 ;
      RECT 11.535 8.670 11.745 10.660 ;
      RECT 11.550 15.280 11.760 18.130 ;
      RECT 9.240 17.920 10.470 18.180 ;
      RECT 12.840 17.920 14.070 18.180 ;
      RECT 8.205 17.670 8.415 19.520 ;
      RECT 15.405 17.670 15.615 19.520 ;
      RECT 7.695 17.670 7.905 20.340 ;
      RECT 14.895 17.670 15.105 20.340 ;
      RECT 7.285 16.100 7.495 21.570 ;
      RECT 15.815 16.100 16.025 21.570 ;
      RECT 0.180 0.330 0.390 21.720 ;
      RECT 22.935 0.330 23.145 21.720 ;
      RECT 0.000 0.000 23.325 0.330 ;
      RECT 1.740 6.910 1.950 27.300 ;
      RECT 21.375 7.730 21.585 28.120 ;
      RECT 2.660 32.640 18.510 32.900 ;
      RECT 0.570 5.270 0.780 35.480 ;
      RECT 22.545 5.270 22.755 35.480 ;
      RECT 0.000 35.675 23.325 36.215 ;
      RECT 16.900 30.670 17.110 32.640 ;
      RECT 11.840 33.120 12.050 35.675 ;
      RECT 13.200 33.120 13.410 35.675 ;
      RECT 14.560 33.120 14.770 35.675 ;
      RECT 15.920 33.120 16.130 35.675 ;
      RECT 17.280 33.120 17.490 35.675 ;
      RECT 18.640 33.120 18.850 35.675 ;
      RECT 19.420 33.120 19.630 35.675 ;
      RECT 20.780 33.120 20.990 35.675 ;
      RECT 16.900 30.410 17.790 30.670 ;
      RECT 22.935 22.100 23.145 35.675 ;
      RECT 13.300 22.100 13.510 23.590 ;
      RECT 13.980 20.870 14.325 21.570 ;
      RECT 13.980 21.570 14.190 23.590 ;
      RECT 14.115 18.360 14.325 20.870 ;
      RECT 14.660 22.100 14.870 23.590 ;
      RECT 15.340 20.870 15.550 23.590 ;
      RECT 16.020 22.100 16.230 23.590 ;
      RECT 16.700 20.870 16.910 23.590 ;
      RECT 17.380 22.100 17.590 23.590 ;
      RECT 18.160 22.100 18.370 23.640 ;
      RECT 18.670 18.820 18.880 23.640 ;
      RECT 18.415 23.860 18.625 24.840 ;
      RECT 19.080 20.870 19.290 24.840 ;
      RECT 12.280 23.770 17.250 24.030 ;
      RECT 14.320 24.030 14.530 25.660 ;
      RECT 12.585 18.360 12.795 19.110 ;
      RECT 13.095 18.360 13.305 21.570 ;
      RECT 11.940 27.010 12.150 30.090 ;
      RECT 12.450 28.650 12.660 30.090 ;
      RECT 12.960 27.010 13.170 30.090 ;
      RECT 13.740 28.650 13.950 30.090 ;
      RECT 14.250 27.010 14.460 30.090 ;
      RECT 14.760 28.650 14.970 30.090 ;
      RECT 15.270 27.010 15.480 30.090 ;
      RECT 15.780 28.650 15.990 30.090 ;
      RECT 16.560 27.010 16.770 30.190 ;
      RECT 17.240 26.190 17.450 30.190 ;
      RECT 17.920 27.010 18.130 30.190 ;
      RECT 12.195 30.270 12.405 31.800 ;
      RECT 12.705 30.270 12.915 31.800 ;
      RECT 13.995 30.270 14.715 30.530 ;
      RECT 13.995 30.530 14.205 31.800 ;
      RECT 15.015 30.270 15.735 30.530 ;
      RECT 15.015 30.530 15.225 31.800 ;
      RECT 13.605 18.360 13.815 19.110 ;
      RECT 19.760 32.330 19.970 32.640 ;
      RECT 19.760 32.640 20.650 32.900 ;
      RECT 12.520 33.120 12.730 34.660 ;
      RECT 13.880 33.120 14.090 34.660 ;
      RECT 15.240 33.120 15.450 34.660 ;
      RECT 16.600 33.120 16.810 34.660 ;
      RECT 17.960 33.120 18.170 34.660 ;
      RECT 22.155 28.650 22.365 34.660 ;
      RECT 11.805 18.310 12.015 19.110 ;
      RECT 20.100 33.120 20.310 35.480 ;
      RECT 11.940 22.100 12.150 23.590 ;
      RECT 12.620 20.870 12.830 23.590 ;
      RECT 5.520 30.670 5.730 32.640 ;
      RECT 0.180 22.100 0.390 35.675 ;
      RECT 2.320 33.120 2.530 35.675 ;
      RECT 3.680 33.120 3.890 35.675 ;
      RECT 5.040 33.120 5.250 35.675 ;
      RECT 6.400 33.120 6.610 35.675 ;
      RECT 7.760 33.120 7.970 35.675 ;
      RECT 9.120 33.120 9.330 35.675 ;
      RECT 10.480 33.120 10.690 35.675 ;
      RECT 10.140 32.330 10.350 32.640 ;
      RECT 5.520 30.410 6.410 30.670 ;
      RECT 7.760 20.870 7.970 23.590 ;
      RECT 8.440 22.100 8.650 23.590 ;
      RECT 9.120 20.870 9.705 21.570 ;
      RECT 9.495 18.360 9.705 20.870 ;
      RECT 9.120 21.570 9.330 23.590 ;
      RECT 4.430 22.100 4.640 23.640 ;
      RECT 4.940 18.820 5.150 23.640 ;
      RECT 9.800 22.100 10.010 23.590 ;
      RECT 5.180 27.010 5.390 30.190 ;
      RECT 5.860 26.190 6.070 30.190 ;
      RECT 6.540 27.010 6.750 30.190 ;
      RECT 10.480 20.870 10.725 21.570 ;
      RECT 10.480 21.570 10.690 23.590 ;
      RECT 10.515 18.360 10.725 20.870 ;
      RECT 4.020 20.870 4.230 24.840 ;
      RECT 4.685 23.860 4.895 24.840 ;
      RECT 7.575 30.270 8.295 30.530 ;
      RECT 7.575 30.530 7.785 31.800 ;
      RECT 8.595 30.270 9.315 30.530 ;
      RECT 8.595 30.530 8.805 31.800 ;
      RECT 10.395 30.270 10.605 31.800 ;
      RECT 10.905 30.270 11.115 31.800 ;
      RECT 11.160 22.100 11.370 23.590 ;
      RECT 11.295 18.310 11.505 20.340 ;
      RECT 6.060 23.770 11.030 24.030 ;
      RECT 8.100 24.030 8.310 25.660 ;
      RECT 8.985 18.360 9.195 19.110 ;
      RECT 10.005 18.360 10.215 19.110 ;
      RECT 5.720 22.100 5.930 23.590 ;
      RECT 0.960 28.650 1.170 34.660 ;
      RECT 3.000 33.120 3.210 34.660 ;
      RECT 4.360 33.120 4.570 34.660 ;
      RECT 5.720 33.120 5.930 34.660 ;
      RECT 7.080 33.120 7.290 34.660 ;
      RECT 8.440 33.120 8.650 34.660 ;
      RECT 9.800 33.120 10.010 34.660 ;
      RECT 11.160 33.120 11.370 34.660 ;
      RECT 7.320 28.650 7.530 30.090 ;
      RECT 7.830 27.010 8.040 30.090 ;
      RECT 8.340 28.650 8.550 30.090 ;
      RECT 8.850 27.010 9.060 30.090 ;
      RECT 9.360 28.650 9.570 30.090 ;
      RECT 10.140 27.010 10.350 30.090 ;
      RECT 10.650 28.650 10.860 30.090 ;
      RECT 11.160 27.010 11.370 30.090 ;
      RECT 6.400 20.870 6.610 23.590 ;
      RECT 7.080 22.100 7.290 23.590 ;
      RECT 11.280 6.910 11.490 8.220 ;
      RECT 4.635 1.270 4.895 1.530 ;
      RECT 4.660 0.330 4.870 1.270 ;
      RECT 9.750 16.100 9.960 17.920 ;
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
      RECT 13.350 16.100 13.560 17.920 ;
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
      RECT 0.820 18.865 8.455 19.065 ;
      RECT 8.945 18.865 13.855 19.065 ;
      RECT 14.855 19.275 22.505 19.475 ;
      RECT 0.140 20.095 23.185 20.295 ;
      RECT 12.545 20.915 19.330 21.115 ;
      RECT 3.980 21.325 10.765 21.525 ;
      RECT 0.140 22.145 23.185 22.345 ;
      RECT 18.375 24.185 19.330 24.385 ;
      RECT 3.980 24.595 4.935 24.795 ;
      RECT 0.530 25.415 22.795 25.615 ;
      RECT 0.140 26.235 23.185 26.435 ;
      RECT 1.700 27.055 18.170 27.255 ;
      RECT 5.140 27.875 21.625 28.075 ;
      RECT 0.920 28.695 22.405 28.895 ;
      RECT 0.820 30.735 15.265 30.935 ;
      RECT 8.045 31.555 22.505 31.755 ;
      RECT 0.530 32.375 22.795 32.575 ;
      RECT 0.920 34.415 22.405 34.615 ;
      RECT 0.530 35.235 22.795 35.435 ;
  END
END dr_csl_saff

END LIBRARY
