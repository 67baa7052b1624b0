VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dr_csl_saff
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 34.845 BY 53.040 ;
  SYMMETRY X Y ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 34.025 40.925 34.845 41.125 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 34.025 31.785 34.845 31.985 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 34.025 30.965 34.845 31.165 ;
    END
  END DB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 34.025 23.185 34.845 23.385 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 34.025 22.365 34.845 22.565 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 34.025 16.665 34.845 16.865 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 34.025 0.965 34.845 1.165 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 17.240 16.250 17.450 16.910 ;
      RECT 6.625 19.140 33.545 19.440 ;
      RECT 6.625 10.820 33.545 11.120 ;
      RECT 7.300 21.500 7.510 26.630 ;
      RECT 7.810 21.500 8.020 26.630 ;
      RECT 8.320 23.960 8.530 26.630 ;
      RECT 8.830 21.500 9.040 26.630 ;
      RECT 9.340 23.960 9.550 26.630 ;
      RECT 9.850 21.500 10.060 26.630 ;
      RECT 10.360 21.500 10.570 26.630 ;
      RECT 11.080 21.500 11.290 26.630 ;
      RECT 11.590 21.500 11.800 26.630 ;
      RECT 12.100 23.960 12.310 26.630 ;
      RECT 12.610 21.500 12.820 26.630 ;
      RECT 13.120 23.960 13.330 26.630 ;
      RECT 13.630 21.500 13.840 26.630 ;
      RECT 14.140 21.500 14.350 26.630 ;
      RECT 14.860 23.960 15.070 26.630 ;
      RECT 15.370 23.960 15.580 26.630 ;
      RECT 15.880 21.500 16.090 26.630 ;
      RECT 16.390 23.960 16.600 26.630 ;
      RECT 16.900 23.960 17.110 26.630 ;
      RECT 17.620 23.960 17.830 26.630 ;
      RECT 18.130 23.960 18.340 26.630 ;
      RECT 18.640 21.500 18.850 26.630 ;
      RECT 19.150 23.960 19.360 26.630 ;
      RECT 19.660 23.960 19.870 26.630 ;
      RECT 20.380 22.320 20.590 26.730 ;
      RECT 20.890 25.190 21.100 26.730 ;
      RECT 21.400 22.320 21.610 26.730 ;
      RECT 22.120 25.190 22.330 26.730 ;
      RECT 22.800 21.500 23.010 26.730 ;
      RECT 23.480 25.190 23.690 26.730 ;
      RECT 24.160 21.500 24.370 26.730 ;
      RECT 24.840 25.190 25.050 26.730 ;
      RECT 25.520 21.500 25.730 26.730 ;
      RECT 26.200 25.190 26.410 26.730 ;
      RECT 26.880 21.500 27.090 26.730 ;
      RECT 27.560 25.190 27.770 26.730 ;
      RECT 28.240 21.500 28.450 26.730 ;
      RECT 28.920 25.190 29.130 26.730 ;
      RECT 29.600 21.500 29.810 26.730 ;
      RECT 30.280 25.190 30.490 26.730 ;
      RECT 30.960 21.500 31.170 26.730 ;
      RECT 31.640 25.190 31.850 26.730 ;
      RECT 32.360 25.190 32.570 26.730 ;
      RECT 33.040 21.090 33.250 26.730 ;
      RECT 33.720 25.190 33.930 26.730 ;
      RECT 0.430 21.500 0.640 32.850 ;
      RECT 0.040 0.510 0.250 33.260 ;
      RECT 6.625 20.910 6.925 33.440 ;
      RECT 6.625 33.440 34.605 33.740 ;
      RECT 34.305 20.910 34.605 33.440 ;
      RECT 6.625 20.610 34.605 20.910 ;
      RECT 6.625 41.350 21.775 41.650 ;
      RECT 6.625 34.670 21.775 34.970 ;
      RECT 1.600 22.320 1.810 44.750 ;
      RECT 1.990 11.300 2.200 44.750 ;
      RECT 2.380 22.320 2.590 44.750 ;
      RECT 17.320 45.280 17.530 47.410 ;
      RECT 4.720 13.350 4.930 50.070 ;
      RECT 5.110 11.300 5.320 50.070 ;
      RECT 5.500 13.350 5.710 50.070 ;
      RECT 3.160 11.710 3.370 51.710 ;
      RECT 3.550 11.300 3.760 51.710 ;
      RECT 3.940 11.710 4.150 51.710 ;
      RECT 2.770 0.920 2.980 52.120 ;
      RECT 4.330 0.920 4.540 52.120 ;
      RECT 5.890 0.920 6.100 52.120 ;
      RECT 1.210 0.920 1.420 52.530 ;
      RECT 6.625 52.710 30.475 53.010 ;
      RECT 6.625 42.340 30.475 42.640 ;
      RECT 30.175 42.640 30.475 52.710 ;
      RECT 21.475 34.970 21.775 41.350 ;
      RECT 29.940 26.950 30.150 33.260 ;
      RECT 30.620 26.950 30.830 33.260 ;
      RECT 31.300 26.950 31.510 33.260 ;
      RECT 32.700 26.950 32.910 33.260 ;
      RECT 33.380 26.950 33.590 33.260 ;
      RECT 20.635 26.950 20.845 30.390 ;
      RECT 17.620 35.560 17.830 37.540 ;
      RECT 18.130 35.560 18.340 37.540 ;
      RECT 18.640 36.790 18.850 37.540 ;
      RECT 19.150 35.560 19.360 37.540 ;
      RECT 19.660 35.560 19.870 37.540 ;
      RECT 20.380 35.560 20.590 38.330 ;
      RECT 20.890 35.560 21.100 38.330 ;
      RECT 17.875 37.720 18.085 40.350 ;
      RECT 19.405 37.720 19.615 40.350 ;
      RECT 18.385 37.720 18.595 41.170 ;
      RECT 18.895 37.720 19.105 41.170 ;
      RECT 20.635 38.550 20.845 41.170 ;
      RECT 21.145 26.950 21.355 30.390 ;
      RECT 18.385 26.810 18.595 32.030 ;
      RECT 18.895 26.810 19.105 32.030 ;
      RECT 17.875 26.810 18.085 28.750 ;
      RECT 21.820 45.280 22.030 47.260 ;
      RECT 22.330 45.280 22.540 47.260 ;
      RECT 22.840 42.820 23.050 47.260 ;
      RECT 23.350 45.280 23.560 47.260 ;
      RECT 23.860 45.280 24.070 47.260 ;
      RECT 24.580 45.280 24.790 47.260 ;
      RECT 25.090 45.280 25.300 47.260 ;
      RECT 25.600 42.820 25.810 47.260 ;
      RECT 26.110 45.280 26.320 47.260 ;
      RECT 26.620 45.280 26.830 47.260 ;
      RECT 27.340 46.510 27.550 47.310 ;
      RECT 27.850 42.820 28.060 47.310 ;
      RECT 19.405 26.810 19.615 28.750 ;
      RECT 17.830 45.280 18.040 47.410 ;
      RECT 18.340 45.280 18.550 47.410 ;
      RECT 18.850 45.280 19.060 47.410 ;
      RECT 19.570 45.280 19.780 47.410 ;
      RECT 20.080 45.280 20.290 47.410 ;
      RECT 20.590 45.280 20.800 47.410 ;
      RECT 21.100 45.280 21.310 47.410 ;
      RECT 28.570 43.640 28.780 47.950 ;
      RECT 29.080 46.510 29.290 47.950 ;
      RECT 29.590 43.640 29.800 47.950 ;
      RECT 22.460 26.950 22.670 33.260 ;
      RECT 23.140 26.950 23.350 33.260 ;
      RECT 23.820 26.950 24.030 33.260 ;
      RECT 18.085 47.670 18.295 50.070 ;
      RECT 20.335 47.670 20.545 50.070 ;
      RECT 24.500 26.950 24.710 33.260 ;
      RECT 25.180 26.950 25.390 33.260 ;
      RECT 25.860 26.950 26.070 33.260 ;
      RECT 17.575 47.670 17.785 51.710 ;
      RECT 18.595 47.670 18.805 51.710 ;
      RECT 19.825 47.670 20.035 51.710 ;
      RECT 20.845 47.670 21.055 51.710 ;
      RECT 22.075 47.440 22.285 51.710 ;
      RECT 22.585 47.440 22.795 51.710 ;
      RECT 23.095 47.440 23.305 51.710 ;
      RECT 23.605 47.440 23.815 51.710 ;
      RECT 24.835 47.440 25.045 51.710 ;
      RECT 25.345 47.440 25.555 51.710 ;
      RECT 25.855 47.440 26.065 51.710 ;
      RECT 26.365 47.440 26.575 51.710 ;
      RECT 28.825 48.130 29.035 51.710 ;
      RECT 29.335 48.130 29.545 51.710 ;
      RECT 26.540 26.950 26.750 33.260 ;
      RECT 27.220 26.950 27.430 33.260 ;
      RECT 27.900 26.950 28.110 33.260 ;
      RECT 28.580 26.950 28.790 33.260 ;
      RECT 27.595 47.490 27.805 52.530 ;
      RECT 29.260 26.950 29.470 33.260 ;
      RECT 6.625 34.970 6.925 41.350 ;
      RECT 6.625 42.640 6.925 52.710 ;
      RECT 14.860 35.560 15.070 37.540 ;
      RECT 15.370 35.560 15.580 37.540 ;
      RECT 15.880 36.790 16.090 37.540 ;
      RECT 16.390 35.560 16.600 37.540 ;
      RECT 16.900 35.560 17.110 37.540 ;
      RECT 9.595 26.810 9.805 32.030 ;
      RECT 11.845 26.810 12.055 32.030 ;
      RECT 12.355 26.810 12.565 32.030 ;
      RECT 12.865 26.810 13.075 32.030 ;
      RECT 13.375 26.810 13.585 32.030 ;
      RECT 7.300 36.790 7.510 37.960 ;
      RECT 7.810 36.790 8.020 37.960 ;
      RECT 12.820 45.280 13.030 47.410 ;
      RECT 13.330 45.280 13.540 47.410 ;
      RECT 13.840 45.280 14.050 47.410 ;
      RECT 14.350 45.280 14.560 47.410 ;
      RECT 15.070 45.280 15.280 47.410 ;
      RECT 15.580 45.280 15.790 47.410 ;
      RECT 16.090 45.280 16.300 47.410 ;
      RECT 16.600 45.280 16.810 47.410 ;
      RECT 8.320 35.560 8.530 37.960 ;
      RECT 8.830 36.790 9.040 37.960 ;
      RECT 9.340 35.560 9.550 37.960 ;
      RECT 9.850 36.790 10.060 37.960 ;
      RECT 10.360 36.790 10.570 37.960 ;
      RECT 11.080 36.790 11.290 37.960 ;
      RECT 11.590 36.790 11.800 37.960 ;
      RECT 12.100 35.560 12.310 37.960 ;
      RECT 12.610 36.790 12.820 37.960 ;
      RECT 13.120 35.560 13.330 37.960 ;
      RECT 13.630 36.790 13.840 37.960 ;
      RECT 7.300 45.280 7.510 48.050 ;
      RECT 7.810 45.280 8.020 48.050 ;
      RECT 8.320 46.510 8.530 48.050 ;
      RECT 8.830 45.280 9.040 48.050 ;
      RECT 9.340 45.280 9.550 48.050 ;
      RECT 10.060 45.280 10.270 48.050 ;
      RECT 10.570 45.280 10.780 48.050 ;
      RECT 11.080 46.510 11.290 48.050 ;
      RECT 11.590 45.280 11.800 48.050 ;
      RECT 12.100 45.280 12.310 48.050 ;
      RECT 14.140 36.790 14.350 37.960 ;
      RECT 15.625 26.810 15.835 32.030 ;
      RECT 16.135 26.810 16.345 32.030 ;
      RECT 8.065 48.270 8.275 50.070 ;
      RECT 8.575 48.270 8.785 50.070 ;
      RECT 10.825 48.270 11.035 50.070 ;
      RECT 11.335 48.270 11.545 50.070 ;
      RECT 13.585 47.670 13.795 50.070 ;
      RECT 15.835 47.670 16.045 50.070 ;
      RECT 7.555 38.150 7.765 39.120 ;
      RECT 10.105 38.150 10.315 39.120 ;
      RECT 11.335 38.150 11.545 39.120 ;
      RECT 13.885 38.150 14.095 39.120 ;
      RECT 8.065 38.150 8.275 40.350 ;
      RECT 7.555 48.270 7.765 51.710 ;
      RECT 9.085 48.270 9.295 51.710 ;
      RECT 10.315 48.270 10.525 51.710 ;
      RECT 11.845 48.270 12.055 51.710 ;
      RECT 13.075 47.670 13.285 51.710 ;
      RECT 14.095 47.670 14.305 51.710 ;
      RECT 15.325 47.670 15.535 51.710 ;
      RECT 16.345 47.670 16.555 51.710 ;
      RECT 8.575 38.150 8.785 40.350 ;
      RECT 9.085 38.150 9.295 40.350 ;
      RECT 9.595 38.150 9.805 40.350 ;
      RECT 11.845 38.150 12.055 40.350 ;
      RECT 12.355 38.150 12.565 40.350 ;
      RECT 12.865 38.150 13.075 40.350 ;
      RECT 13.375 38.150 13.585 40.350 ;
      RECT 15.115 37.720 15.325 40.350 ;
      RECT 16.645 37.720 16.855 40.350 ;
      RECT 15.115 26.810 15.325 28.750 ;
      RECT 16.645 26.810 16.855 28.750 ;
      RECT 15.625 37.720 15.835 41.170 ;
      RECT 16.135 37.720 16.345 41.170 ;
      RECT 8.065 26.810 8.275 32.030 ;
      RECT 7.555 26.810 7.765 32.850 ;
      RECT 10.105 26.810 10.315 32.850 ;
      RECT 11.335 26.810 11.545 32.850 ;
      RECT 0.820 40.880 1.030 52.530 ;
      RECT 13.885 26.810 14.095 32.850 ;
      RECT 8.575 26.810 8.785 32.030 ;
      RECT 9.085 26.810 9.295 32.030 ;
      RECT 6.625 11.120 6.925 19.140 ;
      RECT 8.845 1.230 10.185 1.490 ;
      RECT 11.005 1.230 12.345 1.490 ;
      RECT 13.165 1.230 14.505 1.490 ;
      RECT 15.325 1.230 15.585 1.490 ;
      RECT 15.350 0.920 15.560 1.230 ;
      RECT 7.765 8.790 9.105 9.050 ;
      RECT 9.925 8.790 11.265 9.050 ;
      RECT 12.085 8.790 13.425 9.050 ;
      RECT 14.245 8.790 15.585 9.050 ;
      RECT 6.625 0.330 6.925 9.590 ;
      RECT 6.625 9.590 16.725 9.890 ;
      RECT 16.425 0.330 16.725 9.590 ;
      RECT 6.625 0.030 16.725 0.330 ;
      RECT 16.900 14.580 17.110 16.070 ;
      RECT 7.300 14.580 7.510 16.120 ;
      RECT 7.980 14.580 8.190 16.120 ;
      RECT 8.660 13.350 8.870 16.120 ;
      RECT 9.340 14.580 9.550 16.120 ;
      RECT 10.020 13.350 10.230 16.120 ;
      RECT 10.700 14.580 10.910 16.120 ;
      RECT 11.380 14.580 11.590 16.120 ;
      RECT 12.100 14.580 12.310 16.120 ;
      RECT 12.780 14.580 12.990 16.120 ;
      RECT 13.460 13.350 13.670 16.120 ;
      RECT 14.140 14.580 14.350 16.120 ;
      RECT 14.820 13.350 15.030 16.120 ;
      RECT 15.500 14.580 15.710 16.120 ;
      RECT 16.180 14.580 16.390 16.120 ;
      RECT 7.640 16.340 7.850 16.910 ;
      RECT 11.040 16.340 11.250 16.910 ;
      RECT 12.440 16.340 12.650 16.910 ;
      RECT 15.840 16.340 16.050 16.910 ;
      RECT 7.765 1.230 8.025 1.490 ;
      RECT 7.790 0.510 8.000 1.230 ;
      RECT 8.320 16.340 8.530 18.960 ;
      RECT 9.000 16.340 9.210 18.960 ;
      RECT 9.680 16.340 9.890 18.960 ;
      RECT 10.360 16.340 10.570 18.960 ;
      RECT 13.120 16.340 13.330 18.960 ;
      RECT 13.800 16.340 14.010 18.960 ;
      RECT 14.480 16.340 14.690 18.960 ;
      RECT 15.160 16.340 15.370 18.960 ;
      RECT 33.245 11.120 33.545 19.140 ;
      RECT 28.540 11.710 28.750 16.070 ;
      RECT 29.220 11.710 29.430 16.070 ;
      RECT 29.940 11.710 30.150 16.070 ;
      RECT 20.640 16.250 20.850 16.910 ;
      RECT 22.040 16.250 22.250 16.910 ;
      RECT 25.440 16.250 25.650 16.910 ;
      RECT 26.840 16.250 27.050 18.140 ;
      RECT 28.880 16.250 29.090 18.140 ;
      RECT 30.280 16.250 30.490 18.140 ;
      RECT 32.320 16.250 32.530 18.140 ;
      RECT 30.620 11.710 30.830 16.070 ;
      RECT 31.300 14.580 31.510 16.070 ;
      RECT 31.980 11.710 32.190 16.070 ;
      RECT 32.660 11.710 32.870 16.070 ;
      RECT 17.580 14.580 17.790 16.070 ;
      RECT 18.260 11.710 18.470 16.070 ;
      RECT 18.940 14.580 19.150 16.070 ;
      RECT 19.620 11.710 19.830 16.070 ;
      RECT 17.920 16.250 18.130 18.960 ;
      RECT 18.600 16.250 18.810 18.960 ;
      RECT 19.280 16.250 19.490 18.960 ;
      RECT 19.960 16.250 20.170 18.960 ;
      RECT 22.720 16.250 22.930 18.960 ;
      RECT 23.400 16.250 23.610 18.960 ;
      RECT 24.080 16.250 24.290 18.960 ;
      RECT 24.760 16.250 24.970 18.960 ;
      RECT 27.520 16.250 27.730 18.960 ;
      RECT 28.200 16.250 28.410 18.960 ;
      RECT 30.960 16.250 31.170 18.960 ;
      RECT 31.640 16.250 31.850 18.960 ;
      RECT 20.300 14.580 20.510 16.070 ;
      RECT 20.980 14.580 21.190 16.070 ;
      RECT 21.700 14.580 21.910 16.070 ;
      RECT 22.380 14.580 22.590 16.070 ;
      RECT 23.060 11.710 23.270 16.070 ;
      RECT 23.740 14.580 23.950 16.070 ;
      RECT 24.420 11.710 24.630 16.070 ;
      RECT 25.100 14.580 25.310 16.070 ;
      RECT 25.780 14.580 25.990 16.070 ;
      RECT 26.500 11.710 26.710 16.070 ;
      RECT 27.180 11.710 27.390 16.070 ;
      RECT 27.860 14.580 28.070 16.070 ;
    LAYER Metal2 ;
      RECT 0.000 0.555 8.040 0.755 ;
      RECT 1.170 0.965 34.025 1.165 ;
      RECT 1.950 11.345 6.920 11.545 ;
      RECT 3.120 11.755 32.910 11.955 ;
      RECT 1.950 12.165 6.920 12.365 ;
      RECT 3.120 12.575 32.910 12.775 ;
      RECT 1.950 12.985 6.920 13.185 ;
      RECT 4.680 13.395 15.070 13.595 ;
      RECT 1.950 13.805 6.920 14.005 ;
      RECT 4.680 14.215 15.070 14.415 ;
      RECT 1.950 14.625 31.550 14.825 ;
      RECT 1.950 16.665 34.025 16.865 ;
      RECT 3.120 17.075 32.570 17.275 ;
      RECT 1.950 17.485 6.920 17.685 ;
      RECT 3.120 17.895 32.570 18.095 ;
      RECT 1.950 18.305 6.920 18.505 ;
      RECT 0.000 18.715 31.890 18.915 ;
      RECT 0.000 21.135 33.290 21.335 ;
      RECT 0.390 21.545 31.210 21.745 ;
      RECT 1.950 21.955 6.920 22.155 ;
      RECT 1.560 22.365 34.025 22.565 ;
      RECT 1.950 22.775 6.920 22.975 ;
      RECT 1.560 23.185 34.025 23.385 ;
      RECT 1.950 23.595 6.920 23.795 ;
      RECT 4.680 24.005 19.910 24.205 ;
      RECT 1.950 24.415 6.920 24.615 ;
      RECT 4.680 24.825 19.910 25.025 ;
      RECT 1.950 25.235 33.970 25.435 ;
      RECT 1.950 27.275 6.920 27.475 ;
      RECT 4.680 27.685 19.655 27.885 ;
      RECT 1.950 28.095 6.920 28.295 ;
      RECT 4.680 28.505 19.655 28.705 ;
      RECT 1.950 28.915 6.920 29.115 ;
      RECT 3.120 29.325 21.395 29.525 ;
      RECT 1.950 29.735 6.920 29.935 ;
      RECT 3.120 30.145 21.395 30.345 ;
      RECT 1.950 30.555 6.920 30.755 ;
      RECT 8.025 30.965 34.025 31.165 ;
      RECT 1.950 31.375 6.920 31.575 ;
      RECT 8.025 31.785 34.025 31.985 ;
      RECT 1.950 32.195 6.920 32.395 ;
      RECT 0.390 32.605 14.135 32.805 ;
      RECT 0.000 33.015 33.630 33.215 ;
      RECT 1.170 35.195 6.920 35.395 ;
      RECT 4.680 35.605 21.140 35.805 ;
      RECT 1.170 36.015 6.920 36.215 ;
      RECT 4.680 36.425 21.140 36.625 ;
      RECT 1.170 36.835 18.890 37.035 ;
      RECT 1.170 38.875 14.135 39.075 ;
      RECT 4.680 39.285 19.655 39.485 ;
      RECT 1.170 39.695 6.920 39.895 ;
      RECT 4.680 40.105 19.655 40.305 ;
      RECT 1.170 40.515 6.920 40.715 ;
      RECT 0.780 40.925 34.025 41.125 ;
      RECT 22.800 42.865 28.100 43.065 ;
      RECT 1.170 43.275 6.920 43.475 ;
      RECT 1.560 43.685 29.840 43.885 ;
      RECT 1.170 44.095 6.920 44.295 ;
      RECT 1.560 44.505 29.840 44.705 ;
      RECT 1.170 44.915 6.920 45.115 ;
      RECT 3.120 45.325 26.870 45.525 ;
      RECT 1.170 45.735 6.920 45.935 ;
      RECT 3.120 46.145 26.870 46.345 ;
      RECT 1.170 46.555 29.330 46.755 ;
      RECT 1.170 48.595 6.920 48.795 ;
      RECT 4.680 49.005 20.585 49.205 ;
      RECT 1.170 49.415 6.920 49.615 ;
      RECT 4.680 49.825 20.585 50.025 ;
      RECT 1.170 50.235 6.920 50.435 ;
      RECT 3.120 50.645 29.585 50.845 ;
      RECT 1.170 51.055 6.920 51.255 ;
      RECT 3.120 51.465 29.585 51.665 ;
      RECT 1.170 51.875 6.920 52.075 ;
      RECT 0.780 52.285 27.845 52.485 ;
  END
END dr_csl_saff

END LIBRARY
