VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dr_csl_saff
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 24.590 BY 38.370 ;
  SYMMETRY X Y ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 13.935 0.820 14.135 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 27.025 0.820 27.225 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.770 27.435 24.590 27.635 ;
    END
  END DB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 9.395 0.820 9.595 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.770 10.215 24.590 10.415 ;
    END
  END QB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 24.590 0.330 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 37.830 24.590 38.370 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 11.625 8.710 12.965 8.970 ;
      RECT 11.800 14.710 12.520 15.000 ;
      RECT 12.190 12.920 12.400 14.710 ;
      RECT 10.765 18.110 10.975 19.500 ;
      RECT 13.345 17.510 13.555 19.500 ;
      RECT 14.635 17.510 14.845 19.500 ;
      RECT 17.220 13.890 17.430 20.320 ;
      RECT 12.190 20.030 12.400 20.600 ;
      RECT 7.060 18.390 7.270 20.740 ;
      RECT 8.455 18.110 8.665 19.210 ;
      RECT 16.810 18.390 17.020 20.740 ;
      RECT 5.410 18.390 5.620 24.000 ;
      RECT 18.970 18.390 19.180 24.000 ;
      RECT 0.180 0.330 0.390 24.560 ;
      RECT 24.200 0.330 24.410 24.560 ;
      RECT 0.000 0.000 24.590 0.330 ;
      RECT 12.140 28.210 12.350 30.250 ;
      RECT 11.460 30.250 13.710 30.510 ;
      RECT 21.860 10.990 22.070 32.180 ;
      RECT 2.520 11.810 2.730 33.000 ;
      RECT 1.740 9.350 1.950 34.640 ;
      RECT 22.640 10.170 22.850 35.460 ;
      RECT 0.570 9.760 0.780 37.500 ;
      RECT 6.700 36.930 15.750 37.190 ;
      RECT 23.810 9.760 24.020 37.500 ;
      RECT 0.000 37.830 24.590 38.370 ;
      RECT 16.810 20.740 17.530 21.000 ;
      RECT 24.200 24.940 24.410 37.830 ;
      RECT 13.735 21.610 13.945 22.360 ;
      RECT 12.580 24.000 12.790 26.380 ;
      RECT 12.445 20.820 12.655 23.710 ;
      RECT 12.445 23.710 12.790 24.000 ;
      RECT 13.090 24.530 13.300 26.380 ;
      RECT 13.225 21.610 13.435 22.890 ;
      RECT 13.600 23.180 13.810 26.380 ;
      RECT 13.225 22.890 13.810 23.180 ;
      RECT 14.380 24.530 14.590 26.380 ;
      RECT 14.890 23.710 15.100 26.380 ;
      RECT 15.400 24.530 15.610 26.380 ;
      RECT 15.910 22.890 16.255 23.180 ;
      RECT 15.910 23.180 16.120 26.380 ;
      RECT 16.045 21.190 16.255 22.890 ;
      RECT 16.420 24.530 16.630 26.380 ;
      RECT 17.880 24.940 18.090 26.480 ;
      RECT 18.560 22.890 18.770 26.480 ;
      RECT 19.240 24.940 19.450 26.480 ;
      RECT 19.920 23.710 20.130 26.480 ;
      RECT 20.600 24.940 20.810 26.480 ;
      RECT 17.200 24.940 17.410 26.700 ;
      RECT 17.200 26.700 17.750 26.960 ;
      RECT 20.940 26.700 21.490 26.960 ;
      RECT 21.280 24.940 21.490 26.700 ;
      RECT 12.835 26.560 13.045 27.680 ;
      RECT 13.345 26.560 13.555 27.680 ;
      RECT 14.635 26.560 15.355 26.820 ;
      RECT 14.635 26.820 14.845 27.680 ;
      RECT 15.655 26.560 16.375 26.820 ;
      RECT 15.655 26.820 15.865 27.680 ;
      RECT 18.220 26.700 20.470 26.960 ;
      RECT 18.900 26.960 19.110 28.500 ;
      RECT 19.835 29.030 20.045 30.420 ;
      RECT 15.025 20.740 15.490 21.000 ;
      RECT 15.025 21.000 15.235 22.360 ;
      RECT 15.640 28.210 15.850 30.250 ;
      RECT 15.640 30.250 16.530 30.510 ;
      RECT 17.780 28.210 17.990 30.250 ;
      RECT 17.780 30.250 18.670 30.510 ;
      RECT 15.535 21.190 15.745 22.360 ;
      RECT 16.555 21.190 16.765 22.360 ;
      RECT 13.160 30.690 13.370 33.000 ;
      RECT 15.300 30.690 15.510 33.000 ;
      RECT 16.660 30.690 16.870 33.000 ;
      RECT 17.440 30.690 17.650 33.000 ;
      RECT 18.800 30.690 19.010 33.000 ;
      RECT 12.480 30.690 12.690 33.820 ;
      RECT 13.840 30.690 14.050 33.820 ;
      RECT 19.580 30.640 19.790 33.820 ;
      RECT 17.575 21.190 17.785 22.360 ;
      RECT 23.420 24.530 23.630 35.050 ;
      RECT 20.090 30.640 20.300 35.460 ;
      RECT 18.085 21.000 18.295 22.360 ;
      RECT 17.830 20.740 18.295 21.000 ;
      RECT 12.480 34.760 12.690 36.710 ;
      RECT 13.160 33.530 13.370 36.710 ;
      RECT 13.840 34.760 14.050 36.710 ;
      RECT 14.520 30.510 14.730 36.710 ;
      RECT 14.180 30.250 14.730 30.510 ;
      RECT 15.200 34.760 15.410 36.710 ;
      RECT 15.880 33.530 16.190 33.820 ;
      RECT 15.880 33.820 16.090 36.710 ;
      RECT 15.980 30.690 16.190 33.530 ;
      RECT 16.660 33.530 16.870 36.710 ;
      RECT 17.340 33.940 17.550 36.710 ;
      RECT 18.020 33.530 18.330 33.820 ;
      RECT 18.020 33.820 18.230 36.710 ;
      RECT 18.120 30.690 18.330 33.530 ;
      RECT 15.790 19.210 16.000 20.740 ;
      RECT 15.790 20.740 16.510 21.000 ;
      RECT 14.245 21.610 14.455 24.000 ;
      RECT 17.000 36.930 17.890 37.190 ;
      RECT 17.000 37.190 17.210 37.500 ;
      RECT 17.065 21.190 17.275 24.000 ;
      RECT 13.480 20.030 13.690 21.170 ;
      RECT 13.480 21.170 14.200 21.430 ;
      RECT 8.080 19.210 8.665 19.500 ;
      RECT 8.080 19.500 8.290 20.740 ;
      RECT 10.780 37.190 10.990 37.500 ;
      RECT 8.080 20.740 8.800 21.000 ;
      RECT 7.060 20.740 7.780 21.000 ;
      RECT 0.180 24.940 0.390 37.830 ;
      RECT 7.280 28.210 7.490 30.250 ;
      RECT 6.600 30.250 8.850 30.510 ;
      RECT 10.645 21.610 10.855 22.360 ;
      RECT 7.315 21.190 7.525 24.000 ;
      RECT 10.135 21.610 10.345 24.000 ;
      RECT 10.390 20.030 10.600 21.170 ;
      RECT 10.390 21.170 11.110 21.430 ;
      RECT 6.295 20.740 6.760 21.000 ;
      RECT 6.295 21.000 6.505 22.360 ;
      RECT 6.940 30.690 7.150 33.000 ;
      RECT 8.300 30.690 8.510 33.000 ;
      RECT 11.800 30.690 12.010 33.000 ;
      RECT 3.780 24.940 3.990 26.480 ;
      RECT 4.460 23.710 4.670 26.480 ;
      RECT 5.140 24.940 5.350 26.480 ;
      RECT 5.820 22.890 6.030 26.480 ;
      RECT 6.500 24.940 6.710 26.480 ;
      RECT 4.290 30.640 4.500 33.820 ;
      RECT 5.580 30.250 6.130 30.510 ;
      RECT 5.580 30.510 5.790 33.820 ;
      RECT 9.660 30.510 9.870 33.820 ;
      RECT 9.320 30.250 9.870 30.510 ;
      RECT 11.120 30.690 11.330 33.820 ;
      RECT 6.805 21.190 7.015 22.360 ;
      RECT 7.825 21.190 8.035 22.360 ;
      RECT 7.960 24.530 8.170 26.380 ;
      RECT 8.470 23.180 8.680 26.380 ;
      RECT 8.335 21.190 8.545 22.890 ;
      RECT 8.335 22.890 8.680 23.180 ;
      RECT 0.960 24.530 1.170 35.050 ;
      RECT 8.980 24.530 9.190 26.380 ;
      RECT 4.800 30.640 5.010 35.460 ;
      RECT 3.100 24.940 3.310 26.700 ;
      RECT 3.100 26.700 3.650 26.960 ;
      RECT 6.840 26.700 7.390 26.960 ;
      RECT 7.180 24.940 7.390 26.700 ;
      RECT 6.360 33.820 6.570 36.710 ;
      RECT 6.260 30.690 6.470 33.530 ;
      RECT 6.260 33.530 6.570 33.820 ;
      RECT 7.040 34.760 7.250 36.710 ;
      RECT 7.720 33.820 7.930 36.710 ;
      RECT 7.620 30.690 7.830 33.530 ;
      RECT 7.620 33.530 7.930 33.820 ;
      RECT 8.400 34.760 8.610 36.710 ;
      RECT 9.080 33.820 9.290 36.710 ;
      RECT 8.980 30.690 9.190 33.530 ;
      RECT 8.980 33.530 9.290 33.820 ;
      RECT 9.760 34.760 9.970 36.710 ;
      RECT 10.440 30.250 10.990 30.510 ;
      RECT 10.440 30.510 10.650 36.710 ;
      RECT 11.120 34.760 11.330 36.710 ;
      RECT 11.800 33.530 12.010 36.710 ;
      RECT 9.490 23.710 9.700 26.380 ;
      RECT 10.000 24.530 10.210 26.380 ;
      RECT 8.215 26.560 8.935 26.820 ;
      RECT 8.215 26.820 8.425 27.680 ;
      RECT 9.235 26.560 9.955 26.820 ;
      RECT 9.235 26.820 9.445 27.680 ;
      RECT 11.035 26.560 11.245 27.680 ;
      RECT 11.545 26.560 11.755 27.680 ;
      RECT 10.780 22.890 11.365 23.180 ;
      RECT 11.155 21.610 11.365 22.890 ;
      RECT 10.780 23.180 10.990 26.380 ;
      RECT 11.290 24.530 11.500 26.380 ;
      RECT 11.800 23.710 12.010 26.380 ;
      RECT 8.845 21.190 9.055 22.360 ;
      RECT 4.120 26.700 6.370 26.960 ;
      RECT 4.800 26.960 5.010 28.500 ;
      RECT 9.355 21.000 9.565 22.360 ;
      RECT 9.100 20.740 9.565 21.000 ;
      RECT 4.545 29.030 4.755 30.420 ;
      RECT 11.935 20.820 12.145 23.180 ;
      RECT 11.800 15.000 12.010 17.250 ;
      RECT 10.135 10.990 10.345 12.740 ;
      RECT 10.645 11.400 10.855 12.740 ;
      RECT 11.155 10.990 11.365 12.740 ;
      RECT 11.935 10.990 12.145 12.740 ;
      RECT 8.845 10.580 9.055 13.430 ;
      RECT 9.355 9.350 9.565 13.430 ;
      RECT 9.100 13.610 9.310 15.000 ;
      RECT 10.545 1.150 11.885 1.410 ;
      RECT 8.200 14.710 8.410 17.890 ;
      RECT 8.710 16.350 8.920 17.890 ;
      RECT 9.220 15.530 9.430 17.890 ;
      RECT 10.000 15.530 10.600 15.820 ;
      RECT 10.000 15.820 10.210 17.890 ;
      RECT 10.390 12.920 10.600 15.530 ;
      RECT 10.510 16.350 10.720 17.890 ;
      RECT 11.020 15.000 11.230 17.890 ;
      RECT 10.900 12.920 11.110 14.710 ;
      RECT 10.900 14.710 11.230 15.000 ;
      RECT 8.965 18.110 9.175 18.680 ;
      RECT 10.255 18.110 10.465 18.680 ;
      RECT 12.055 17.510 12.265 18.680 ;
      RECT 9.465 8.710 10.805 8.970 ;
      RECT 8.385 1.150 9.725 1.410 ;
      RECT 8.410 8.970 8.620 10.050 ;
      RECT 8.385 8.710 8.645 8.970 ;
      RECT 12.310 15.000 12.520 17.250 ;
      RECT 15.535 9.350 15.745 13.430 ;
      RECT 13.990 12.970 14.200 14.180 ;
      RECT 15.925 17.510 16.135 18.680 ;
      RECT 12.705 1.150 14.045 1.410 ;
      RECT 15.970 8.970 16.180 10.870 ;
      RECT 15.945 8.710 16.205 8.970 ;
      RECT 13.090 15.820 13.300 17.250 ;
      RECT 12.700 12.920 12.910 15.530 ;
      RECT 12.700 15.530 13.300 15.820 ;
      RECT 13.600 15.530 13.810 17.250 ;
      RECT 14.380 15.530 14.590 17.250 ;
      RECT 14.890 15.530 15.490 15.820 ;
      RECT 14.890 15.820 15.100 17.250 ;
      RECT 15.280 13.610 15.490 15.530 ;
      RECT 15.670 14.710 15.880 17.250 ;
      RECT 16.180 14.710 16.390 17.250 ;
      RECT 12.445 11.400 12.655 12.740 ;
      RECT 12.955 10.990 13.165 12.740 ;
      RECT 13.735 10.580 13.945 12.790 ;
      RECT 14.245 11.400 14.455 12.790 ;
      RECT 14.865 1.150 16.205 1.410 ;
      RECT 13.785 8.710 15.125 8.970 ;
      RECT 15.025 10.580 15.235 13.430 ;
    LAYER Metal2 ;
      RECT 0.820 9.395 9.605 9.595 ;
      RECT 0.530 9.805 24.060 10.005 ;
      RECT 14.985 10.215 23.770 10.415 ;
      RECT 0.140 10.625 24.450 10.825 ;
      RECT 11.115 11.035 22.110 11.235 ;
      RECT 10.605 11.445 14.495 11.645 ;
      RECT 2.480 11.855 13.475 12.055 ;
      RECT 0.820 13.935 17.470 14.135 ;
      RECT 2.480 14.755 16.430 14.955 ;
      RECT 8.160 15.575 22.110 15.775 ;
      RECT 0.140 16.395 24.450 16.595 ;
      RECT 7.020 18.435 19.220 18.635 ;
      RECT 5.370 19.255 17.570 19.455 ;
      RECT 10.350 20.075 17.470 20.275 ;
      RECT 0.140 22.115 24.450 22.315 ;
      RECT 4.420 22.935 20.170 23.135 ;
      RECT 4.420 23.755 20.170 23.955 ;
      RECT 0.920 24.575 23.670 24.775 ;
      RECT 0.140 24.985 24.450 25.185 ;
      RECT 0.820 27.025 15.905 27.225 ;
      RECT 8.685 27.435 23.770 27.635 ;
      RECT 0.530 28.255 24.060 28.455 ;
      RECT 19.795 29.075 22.110 29.275 ;
      RECT 2.480 29.895 4.795 30.095 ;
      RECT 5.540 31.935 22.110 32.135 ;
      RECT 2.480 32.755 19.050 32.955 ;
      RECT 0.140 33.575 24.450 33.775 ;
      RECT 0.530 33.985 24.060 34.185 ;
      RECT 1.700 34.395 5.050 34.595 ;
      RECT 0.920 34.805 23.670 35.005 ;
      RECT 19.540 35.215 22.890 35.415 ;
      RECT 0.530 37.255 24.060 37.455 ;
  END
END dr_csl_saff

END LIBRARY
