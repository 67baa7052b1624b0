VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dr_csl_saff
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 33.785 BY 49.960 ;
  SYMMETRY X Y ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 32.965 37.985 33.785 38.185 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 32.965 29.245 33.785 29.445 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 32.965 28.425 33.785 28.625 ;
    END
  END DB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 32.965 22.285 33.785 22.485 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 32.965 21.465 33.785 21.665 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 32.965 15.765 33.785 15.965 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 32.965 0.965 33.785 1.165 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 6.625 18.240 33.545 18.540 ;
      RECT 6.625 10.320 33.545 10.620 ;
      RECT 16.600 24.290 16.810 25.460 ;
      RECT 17.280 20.600 17.490 25.460 ;
      RECT 17.960 24.290 18.170 25.460 ;
      RECT 18.640 20.600 18.850 25.460 ;
      RECT 19.320 24.290 19.530 25.460 ;
      RECT 20.000 20.600 20.210 25.460 ;
      RECT 20.680 24.290 20.890 25.460 ;
      RECT 21.360 20.600 21.570 25.460 ;
      RECT 22.040 24.290 22.250 25.460 ;
      RECT 22.720 20.600 22.930 25.460 ;
      RECT 23.400 24.290 23.610 25.460 ;
      RECT 24.080 20.600 24.290 25.460 ;
      RECT 24.760 24.290 24.970 25.460 ;
      RECT 25.440 20.600 25.650 25.460 ;
      RECT 26.120 24.290 26.330 25.460 ;
      RECT 26.840 24.290 27.050 25.460 ;
      RECT 27.520 20.190 27.730 25.460 ;
      RECT 28.200 24.290 28.410 25.460 ;
      RECT 7.300 20.600 7.510 25.730 ;
      RECT 7.810 20.600 8.020 25.730 ;
      RECT 8.320 23.060 8.530 25.730 ;
      RECT 8.830 20.600 9.040 25.730 ;
      RECT 9.340 23.060 9.550 25.730 ;
      RECT 9.850 20.600 10.060 25.730 ;
      RECT 10.360 20.600 10.570 25.730 ;
      RECT 11.080 20.600 11.290 25.730 ;
      RECT 11.590 20.600 11.800 25.730 ;
      RECT 12.100 23.060 12.310 25.730 ;
      RECT 12.610 20.600 12.820 25.730 ;
      RECT 13.120 23.060 13.330 25.730 ;
      RECT 13.630 20.600 13.840 25.730 ;
      RECT 14.140 20.600 14.350 25.730 ;
      RECT 14.860 21.420 15.070 25.830 ;
      RECT 15.370 24.290 15.580 25.830 ;
      RECT 15.880 21.420 16.090 25.830 ;
      RECT 0.430 20.600 0.640 30.310 ;
      RECT 0.040 0.510 0.250 30.720 ;
      RECT 6.625 20.010 6.925 30.900 ;
      RECT 6.625 30.900 29.085 31.200 ;
      RECT 28.785 20.010 29.085 30.900 ;
      RECT 6.625 19.710 29.085 20.010 ;
      RECT 16.645 35.180 16.855 37.410 ;
      RECT 6.625 38.410 21.775 38.710 ;
      RECT 6.625 32.130 21.775 32.430 ;
      RECT 1.600 21.420 1.810 41.810 ;
      RECT 1.990 10.800 2.200 41.810 ;
      RECT 2.380 21.420 2.590 41.810 ;
      RECT 16.600 39.880 16.810 44.320 ;
      RECT 4.720 12.850 4.930 46.990 ;
      RECT 5.110 10.800 5.320 46.990 ;
      RECT 5.500 12.850 5.710 46.990 ;
      RECT 3.160 11.210 3.370 48.630 ;
      RECT 3.550 10.800 3.760 48.630 ;
      RECT 3.940 11.210 4.150 48.630 ;
      RECT 2.770 0.920 2.980 49.040 ;
      RECT 4.330 0.920 4.540 49.040 ;
      RECT 5.890 0.920 6.100 49.040 ;
      RECT 1.210 0.920 1.420 49.450 ;
      RECT 6.625 49.630 21.475 49.930 ;
      RECT 6.625 39.400 21.475 39.700 ;
      RECT 21.175 39.700 21.475 49.630 ;
      RECT 21.475 32.430 21.775 38.410 ;
      RECT 17.620 33.020 17.830 35.000 ;
      RECT 18.130 33.020 18.340 35.000 ;
      RECT 18.640 34.250 18.850 35.000 ;
      RECT 19.150 33.020 19.360 35.000 ;
      RECT 19.660 33.020 19.870 35.000 ;
      RECT 20.380 33.020 20.590 35.420 ;
      RECT 20.890 33.020 21.100 35.420 ;
      RECT 17.620 25.650 17.830 30.720 ;
      RECT 17.875 35.180 18.085 37.410 ;
      RECT 19.405 35.180 19.615 37.410 ;
      RECT 18.385 35.180 18.595 38.230 ;
      RECT 18.895 35.180 19.105 38.230 ;
      RECT 20.635 35.610 20.845 38.230 ;
      RECT 18.300 25.650 18.510 30.720 ;
      RECT 18.980 25.650 19.190 30.720 ;
      RECT 19.660 25.650 19.870 30.720 ;
      RECT 20.340 25.650 20.550 30.720 ;
      RECT 21.020 25.650 21.230 30.720 ;
      RECT 17.110 42.340 17.320 44.320 ;
      RECT 17.620 42.340 17.830 44.320 ;
      RECT 18.340 43.570 18.550 44.370 ;
      RECT 18.850 39.880 19.060 44.370 ;
      RECT 19.570 40.700 19.780 45.010 ;
      RECT 20.080 43.570 20.290 45.010 ;
      RECT 20.590 40.700 20.800 45.010 ;
      RECT 21.700 25.650 21.910 30.720 ;
      RECT 22.380 25.650 22.590 30.720 ;
      RECT 23.060 25.650 23.270 30.720 ;
      RECT 23.740 25.650 23.950 30.720 ;
      RECT 24.420 25.650 24.630 30.720 ;
      RECT 25.100 25.650 25.310 30.720 ;
      RECT 16.855 44.500 17.065 48.630 ;
      RECT 17.365 44.500 17.575 48.630 ;
      RECT 19.825 45.190 20.035 48.630 ;
      RECT 20.335 45.190 20.545 48.630 ;
      RECT 25.780 25.650 25.990 30.720 ;
      RECT 27.180 25.650 27.390 30.720 ;
      RECT 27.860 25.650 28.070 30.720 ;
      RECT 16.940 25.650 17.150 30.720 ;
      RECT 18.595 44.550 18.805 49.450 ;
      RECT 16.900 33.020 17.110 35.000 ;
      RECT 6.625 32.430 6.925 38.410 ;
      RECT 6.625 39.700 6.925 49.630 ;
      RECT 11.335 35.310 11.545 36.180 ;
      RECT 13.885 35.310 14.095 36.180 ;
      RECT 8.065 35.310 8.275 37.410 ;
      RECT 8.575 35.310 8.785 37.410 ;
      RECT 9.085 35.310 9.295 37.410 ;
      RECT 9.595 35.310 9.805 37.410 ;
      RECT 11.845 35.310 12.055 37.410 ;
      RECT 12.355 35.310 12.565 37.410 ;
      RECT 12.865 35.310 13.075 37.410 ;
      RECT 13.375 35.310 13.585 37.410 ;
      RECT 15.115 35.180 15.325 37.410 ;
      RECT 11.335 25.910 11.545 30.310 ;
      RECT 13.885 25.910 14.095 30.310 ;
      RECT 15.625 26.050 15.835 27.850 ;
      RECT 15.625 35.180 15.835 38.230 ;
      RECT 16.135 35.180 16.345 38.230 ;
      RECT 8.065 25.910 8.275 29.490 ;
      RECT 8.575 25.910 8.785 29.490 ;
      RECT 9.085 25.910 9.295 29.490 ;
      RECT 14.860 33.020 15.070 35.000 ;
      RECT 15.370 33.020 15.580 35.000 ;
      RECT 15.880 34.250 16.090 35.000 ;
      RECT 16.390 33.020 16.600 35.000 ;
      RECT 12.820 42.340 13.030 44.320 ;
      RECT 13.330 42.340 13.540 44.320 ;
      RECT 13.840 39.880 14.050 44.320 ;
      RECT 14.350 42.340 14.560 44.320 ;
      RECT 14.860 42.340 15.070 44.320 ;
      RECT 15.580 42.340 15.790 44.320 ;
      RECT 16.090 42.340 16.300 44.320 ;
      RECT 9.595 25.910 9.805 29.490 ;
      RECT 11.845 25.910 12.055 29.490 ;
      RECT 12.355 25.910 12.565 29.490 ;
      RECT 12.865 25.910 13.075 29.490 ;
      RECT 13.375 25.910 13.585 29.490 ;
      RECT 7.300 42.340 7.510 45.010 ;
      RECT 7.810 42.340 8.020 45.010 ;
      RECT 8.320 43.570 8.530 45.010 ;
      RECT 8.830 42.340 9.040 45.010 ;
      RECT 9.340 42.340 9.550 45.010 ;
      RECT 10.060 42.340 10.270 45.010 ;
      RECT 10.570 42.340 10.780 45.010 ;
      RECT 11.080 43.570 11.290 45.010 ;
      RECT 11.590 42.340 11.800 45.010 ;
      RECT 12.100 42.340 12.310 45.010 ;
      RECT 15.115 26.050 15.325 27.850 ;
      RECT 7.300 34.250 7.510 35.100 ;
      RECT 7.810 34.250 8.020 35.100 ;
      RECT 8.320 33.020 8.530 35.100 ;
      RECT 8.830 34.250 9.040 35.100 ;
      RECT 9.340 33.020 9.550 35.100 ;
      RECT 8.065 45.190 8.275 46.990 ;
      RECT 8.575 45.190 8.785 46.990 ;
      RECT 10.825 45.190 11.035 46.990 ;
      RECT 11.335 45.190 11.545 46.990 ;
      RECT 9.850 34.250 10.060 35.100 ;
      RECT 10.360 34.250 10.570 35.100 ;
      RECT 11.080 34.250 11.290 35.100 ;
      RECT 7.555 45.190 7.765 48.630 ;
      RECT 9.085 45.190 9.295 48.630 ;
      RECT 10.315 45.190 10.525 48.630 ;
      RECT 11.845 45.190 12.055 48.630 ;
      RECT 13.075 44.500 13.285 48.630 ;
      RECT 13.585 44.500 13.795 48.630 ;
      RECT 14.095 44.500 14.305 48.630 ;
      RECT 14.605 44.500 14.815 48.630 ;
      RECT 15.835 44.500 16.045 48.630 ;
      RECT 16.345 44.500 16.555 48.630 ;
      RECT 11.590 34.250 11.800 35.100 ;
      RECT 12.100 33.020 12.310 35.100 ;
      RECT 12.610 34.250 12.820 35.100 ;
      RECT 13.120 33.020 13.330 35.100 ;
      RECT 13.630 34.250 13.840 35.100 ;
      RECT 14.140 34.250 14.350 35.100 ;
      RECT 7.555 25.910 7.765 30.310 ;
      RECT 0.820 37.940 1.030 49.450 ;
      RECT 10.105 25.910 10.315 30.310 ;
      RECT 7.555 35.310 7.765 36.180 ;
      RECT 10.105 35.310 10.315 36.180 ;
      RECT 6.625 10.620 6.925 18.240 ;
      RECT 13.120 15.440 13.330 18.060 ;
      RECT 13.800 15.440 14.010 18.060 ;
      RECT 14.480 15.440 14.690 18.060 ;
      RECT 15.160 15.440 15.370 18.060 ;
      RECT 7.765 1.230 8.025 1.490 ;
      RECT 7.790 0.510 8.000 1.230 ;
      RECT 8.845 1.230 10.185 1.490 ;
      RECT 11.005 1.230 12.345 1.490 ;
      RECT 13.165 1.230 14.505 1.490 ;
      RECT 15.325 1.230 15.585 1.490 ;
      RECT 15.350 0.920 15.560 1.230 ;
      RECT 7.765 8.290 9.105 8.550 ;
      RECT 9.925 8.290 11.265 8.550 ;
      RECT 12.085 8.290 13.425 8.550 ;
      RECT 14.245 8.290 15.585 8.550 ;
      RECT 6.625 0.330 6.925 9.090 ;
      RECT 6.625 9.090 16.725 9.390 ;
      RECT 16.425 0.330 16.725 9.090 ;
      RECT 6.625 0.030 16.725 0.330 ;
      RECT 7.300 14.080 7.510 15.250 ;
      RECT 7.980 14.080 8.190 15.250 ;
      RECT 8.660 12.850 8.870 15.250 ;
      RECT 9.340 14.080 9.550 15.250 ;
      RECT 10.020 12.850 10.230 15.250 ;
      RECT 10.700 14.080 10.910 15.250 ;
      RECT 11.380 14.080 11.590 15.250 ;
      RECT 12.100 14.080 12.310 15.250 ;
      RECT 12.780 14.080 12.990 15.250 ;
      RECT 13.460 12.850 13.670 15.250 ;
      RECT 14.140 14.080 14.350 15.250 ;
      RECT 14.820 12.850 15.030 15.250 ;
      RECT 15.500 14.080 15.710 15.250 ;
      RECT 16.180 14.080 16.390 15.250 ;
      RECT 7.640 15.440 7.850 16.010 ;
      RECT 11.040 15.440 11.250 16.010 ;
      RECT 12.440 15.440 12.650 16.010 ;
      RECT 15.840 15.440 16.050 16.010 ;
      RECT 8.320 15.440 8.530 18.060 ;
      RECT 9.000 15.440 9.210 18.060 ;
      RECT 9.680 15.440 9.890 18.060 ;
      RECT 10.360 15.440 10.570 18.060 ;
      RECT 33.245 10.620 33.545 18.240 ;
      RECT 25.100 14.080 25.310 15.250 ;
      RECT 25.780 14.080 25.990 15.250 ;
      RECT 26.500 11.210 26.710 15.250 ;
      RECT 27.180 11.210 27.390 15.250 ;
      RECT 27.860 14.080 28.070 15.250 ;
      RECT 28.540 11.210 28.750 15.250 ;
      RECT 29.220 11.210 29.430 15.250 ;
      RECT 29.940 11.210 30.150 15.250 ;
      RECT 30.620 11.210 30.830 15.250 ;
      RECT 31.300 14.080 31.510 15.250 ;
      RECT 31.980 11.210 32.190 15.250 ;
      RECT 32.660 11.210 32.870 15.250 ;
      RECT 16.900 14.080 17.110 15.250 ;
      RECT 17.580 14.080 17.790 15.250 ;
      RECT 18.260 11.210 18.470 15.250 ;
      RECT 18.940 14.080 19.150 15.250 ;
      RECT 17.240 15.440 17.450 16.010 ;
      RECT 20.640 15.440 20.850 16.010 ;
      RECT 22.040 15.440 22.250 16.010 ;
      RECT 25.440 15.440 25.650 16.010 ;
      RECT 26.840 15.440 27.050 17.240 ;
      RECT 28.880 15.440 29.090 17.240 ;
      RECT 30.280 15.440 30.490 17.240 ;
      RECT 32.320 15.440 32.530 17.240 ;
      RECT 19.620 11.210 19.830 15.250 ;
      RECT 20.300 14.080 20.510 15.250 ;
      RECT 20.980 14.080 21.190 15.250 ;
      RECT 21.700 14.080 21.910 15.250 ;
      RECT 22.380 14.080 22.590 15.250 ;
      RECT 23.060 11.210 23.270 15.250 ;
      RECT 23.740 14.080 23.950 15.250 ;
      RECT 24.420 11.210 24.630 15.250 ;
      RECT 17.920 15.440 18.130 18.060 ;
      RECT 18.600 15.440 18.810 18.060 ;
      RECT 19.280 15.440 19.490 18.060 ;
      RECT 19.960 15.440 20.170 18.060 ;
      RECT 22.720 15.440 22.930 18.060 ;
      RECT 23.400 15.440 23.610 18.060 ;
      RECT 24.080 15.440 24.290 18.060 ;
      RECT 24.760 15.440 24.970 18.060 ;
      RECT 27.520 15.440 27.730 18.060 ;
      RECT 28.200 15.440 28.410 18.060 ;
      RECT 30.960 15.440 31.170 18.060 ;
      RECT 31.640 15.440 31.850 18.060 ;
    LAYER Metal2 ;
      RECT 0.000 0.555 8.040 0.755 ;
      RECT 1.170 0.965 32.965 1.165 ;
      RECT 1.950 10.845 6.920 11.045 ;
      RECT 3.120 11.255 32.910 11.455 ;
      RECT 1.950 11.665 6.920 11.865 ;
      RECT 3.120 12.075 32.910 12.275 ;
      RECT 1.950 12.485 6.920 12.685 ;
      RECT 4.680 12.895 15.070 13.095 ;
      RECT 1.950 13.305 6.920 13.505 ;
      RECT 4.680 13.715 15.070 13.915 ;
      RECT 1.950 14.125 31.550 14.325 ;
      RECT 1.950 15.765 32.965 15.965 ;
      RECT 3.120 16.175 32.570 16.375 ;
      RECT 1.950 16.585 6.920 16.785 ;
      RECT 3.120 16.995 32.570 17.195 ;
      RECT 1.950 17.405 6.920 17.605 ;
      RECT 0.000 17.815 31.890 18.015 ;
      RECT 0.000 20.235 27.770 20.435 ;
      RECT 0.390 20.645 25.690 20.845 ;
      RECT 1.950 21.055 6.920 21.255 ;
      RECT 1.560 21.465 32.965 21.665 ;
      RECT 1.950 21.875 6.920 22.075 ;
      RECT 1.560 22.285 32.965 22.485 ;
      RECT 1.950 22.695 6.920 22.895 ;
      RECT 4.680 23.105 13.370 23.305 ;
      RECT 1.950 23.515 6.920 23.715 ;
      RECT 4.680 23.925 13.370 24.125 ;
      RECT 1.950 24.335 28.450 24.535 ;
      RECT 1.950 26.375 6.920 26.575 ;
      RECT 3.120 26.785 15.875 26.985 ;
      RECT 1.950 27.195 6.920 27.395 ;
      RECT 3.120 27.605 15.875 27.805 ;
      RECT 1.950 28.015 6.920 28.215 ;
      RECT 8.025 28.425 32.965 28.625 ;
      RECT 1.950 28.835 6.920 29.035 ;
      RECT 8.025 29.245 32.965 29.445 ;
      RECT 1.950 29.655 6.920 29.855 ;
      RECT 0.390 30.065 14.135 30.265 ;
      RECT 0.000 30.475 28.110 30.675 ;
      RECT 1.170 32.655 6.920 32.855 ;
      RECT 4.680 33.065 21.140 33.265 ;
      RECT 1.170 33.475 6.920 33.675 ;
      RECT 4.680 33.885 21.140 34.085 ;
      RECT 1.170 34.295 18.890 34.495 ;
      RECT 1.170 35.935 14.135 36.135 ;
      RECT 4.680 36.345 19.655 36.545 ;
      RECT 1.170 36.755 6.920 36.955 ;
      RECT 4.680 37.165 19.655 37.365 ;
      RECT 1.170 37.575 6.920 37.775 ;
      RECT 0.780 37.985 32.965 38.185 ;
      RECT 13.800 39.925 19.100 40.125 ;
      RECT 1.170 40.335 6.920 40.535 ;
      RECT 1.560 40.745 20.840 40.945 ;
      RECT 1.170 41.155 6.920 41.355 ;
      RECT 1.560 41.565 20.840 41.765 ;
      RECT 1.170 41.975 6.920 42.175 ;
      RECT 3.120 42.385 17.870 42.585 ;
      RECT 1.170 42.795 6.920 42.995 ;
      RECT 3.120 43.205 17.870 43.405 ;
      RECT 1.170 43.615 20.330 43.815 ;
      RECT 1.170 45.515 6.920 45.715 ;
      RECT 4.680 45.925 11.585 46.125 ;
      RECT 1.170 46.335 6.920 46.535 ;
      RECT 4.680 46.745 11.585 46.945 ;
      RECT 1.170 47.155 6.920 47.355 ;
      RECT 3.120 47.565 20.585 47.765 ;
      RECT 1.170 47.975 6.920 48.175 ;
      RECT 3.120 48.385 20.585 48.585 ;
      RECT 1.170 48.795 6.920 48.995 ;
      RECT 0.780 49.205 18.845 49.405 ;
  END
END dr_csl_saff

END LIBRARY
