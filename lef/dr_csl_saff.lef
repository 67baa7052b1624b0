VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dr_csl_saff
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 31.705 BY 45.220 ;
  SYMMETRY X Y ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30.885 33.540 31.705 33.740 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30.885 24.540 31.705 24.740 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30.885 23.720 31.705 23.920 ;
    END
  END DB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30.885 17.280 31.705 17.480 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30.885 16.460 31.705 16.660 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 30.885 12.400 31.705 12.600 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 30.885 0.965 31.705 1.165 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 6.625 5.465 16.725 5.765 ;
      RECT 6.625 0.030 16.725 0.330 ;
      RECT 6.625 13.235 31.465 13.535 ;
      RECT 6.625 6.695 31.465 6.995 ;
      RECT 15.115 21.345 15.325 23.145 ;
      RECT 15.625 21.345 15.835 23.145 ;
      RECT 8.065 20.905 8.275 24.785 ;
      RECT 8.575 20.905 8.785 24.785 ;
      RECT 9.085 20.905 9.295 24.785 ;
      RECT 9.595 20.905 9.805 24.785 ;
      RECT 11.845 20.905 12.055 24.785 ;
      RECT 12.355 20.905 12.565 24.785 ;
      RECT 12.865 20.905 13.075 24.785 ;
      RECT 13.375 20.905 13.585 24.785 ;
      RECT 0.430 15.595 0.640 25.605 ;
      RECT 7.555 20.905 7.765 25.605 ;
      RECT 10.105 20.905 10.315 25.605 ;
      RECT 11.335 20.905 11.545 25.605 ;
      RECT 13.885 20.905 14.095 25.605 ;
      RECT 0.040 0.510 0.250 26.015 ;
      RECT 17.040 20.905 17.250 26.015 ;
      RECT 17.920 20.905 18.130 26.015 ;
      RECT 18.800 20.905 19.010 26.015 ;
      RECT 19.680 20.905 19.890 26.015 ;
      RECT 20.560 20.905 20.770 26.015 ;
      RECT 21.440 20.905 21.650 26.015 ;
      RECT 22.320 20.905 22.530 26.015 ;
      RECT 23.200 20.905 23.410 26.015 ;
      RECT 24.800 20.905 25.010 26.015 ;
      RECT 25.680 20.905 25.890 26.015 ;
      RECT 26.560 20.905 26.770 26.015 ;
      RECT 27.440 20.905 27.650 26.015 ;
      RECT 6.625 15.005 6.925 26.195 ;
      RECT 6.625 26.195 28.765 26.495 ;
      RECT 28.465 15.005 28.765 26.195 ;
      RECT 6.625 14.705 28.765 15.005 ;
      RECT 6.625 33.965 26.215 34.265 ;
      RECT 6.625 27.425 26.215 27.725 ;
      RECT 1.600 16.415 1.810 37.365 ;
      RECT 1.990 7.175 2.200 37.365 ;
      RECT 2.380 16.415 2.590 37.365 ;
      RECT 15.580 37.895 15.790 39.975 ;
      RECT 4.720 9.225 4.930 42.250 ;
      RECT 5.110 7.175 5.320 42.250 ;
      RECT 5.500 9.225 5.710 42.250 ;
      RECT 3.160 7.585 3.370 43.890 ;
      RECT 3.550 7.175 3.760 43.890 ;
      RECT 3.940 7.585 4.150 43.890 ;
      RECT 2.770 0.920 2.980 44.300 ;
      RECT 4.330 0.920 4.540 44.300 ;
      RECT 5.890 0.920 6.100 44.300 ;
      RECT 1.210 0.920 1.420 44.710 ;
      RECT 6.625 44.890 21.985 45.190 ;
      RECT 6.625 34.955 21.985 35.255 ;
      RECT 21.685 35.255 21.985 44.890 ;
      RECT 25.915 27.725 26.215 33.965 ;
      RECT 18.140 30.605 18.350 31.735 ;
      RECT 16.380 30.605 16.590 32.965 ;
      RECT 17.260 30.605 17.470 32.965 ;
      RECT 19.555 30.605 19.765 32.965 ;
      RECT 21.085 30.605 21.295 32.965 ;
      RECT 22.315 30.605 22.525 32.965 ;
      RECT 23.845 30.605 24.055 32.965 ;
      RECT 20.065 30.605 20.275 33.785 ;
      RECT 20.575 30.605 20.785 33.785 ;
      RECT 22.825 30.605 23.035 33.785 ;
      RECT 23.335 30.605 23.545 33.785 ;
      RECT 25.075 31.165 25.285 33.785 ;
      RECT 15.940 29.545 16.150 30.395 ;
      RECT 16.820 28.315 17.030 30.395 ;
      RECT 17.700 29.545 17.910 30.395 ;
      RECT 18.580 29.545 18.790 30.395 ;
      RECT 19.300 28.315 19.510 30.395 ;
      RECT 16.090 37.895 16.300 39.975 ;
      RECT 16.600 35.435 16.810 39.975 ;
      RECT 17.110 37.895 17.320 39.975 ;
      RECT 17.620 37.895 17.830 39.975 ;
      RECT 18.340 39.125 18.550 39.975 ;
      RECT 18.850 35.435 19.060 39.975 ;
      RECT 19.360 39.125 19.570 39.975 ;
      RECT 20.080 36.255 20.290 40.270 ;
      RECT 20.590 39.125 20.800 40.270 ;
      RECT 21.100 36.255 21.310 40.270 ;
      RECT 19.810 28.315 20.020 30.395 ;
      RECT 20.320 29.545 20.530 30.395 ;
      RECT 20.830 28.315 21.040 30.395 ;
      RECT 21.340 28.315 21.550 30.395 ;
      RECT 22.060 28.315 22.270 30.395 ;
      RECT 22.570 28.315 22.780 30.395 ;
      RECT 15.835 40.185 16.045 43.890 ;
      RECT 16.345 40.185 16.555 43.890 ;
      RECT 16.855 40.185 17.065 43.890 ;
      RECT 17.365 40.185 17.575 43.890 ;
      RECT 20.335 40.450 20.545 43.890 ;
      RECT 20.845 40.450 21.055 43.890 ;
      RECT 23.080 29.545 23.290 30.395 ;
      RECT 23.590 28.315 23.800 30.395 ;
      RECT 24.100 28.315 24.310 30.395 ;
      RECT 24.820 28.315 25.030 30.985 ;
      RECT 18.595 40.185 18.805 44.710 ;
      RECT 19.105 40.185 19.315 44.710 ;
      RECT 25.330 28.315 25.540 30.985 ;
      RECT 6.625 35.255 6.925 44.890 ;
      RECT 6.625 27.725 6.925 33.965 ;
      RECT 13.330 37.895 13.540 39.975 ;
      RECT 13.840 35.435 14.050 39.975 ;
      RECT 14.350 37.895 14.560 39.975 ;
      RECT 14.860 37.895 15.070 39.975 ;
      RECT 10.380 30.605 10.590 32.965 ;
      RECT 11.260 30.605 11.470 32.965 ;
      RECT 14.620 30.605 14.830 32.965 ;
      RECT 15.500 30.605 15.710 32.965 ;
      RECT 13.300 29.545 13.510 30.395 ;
      RECT 14.180 29.545 14.390 30.395 ;
      RECT 15.060 28.315 15.270 30.395 ;
      RECT 7.300 29.545 7.510 30.395 ;
      RECT 8.180 29.545 8.390 30.395 ;
      RECT 9.060 28.315 9.270 30.395 ;
      RECT 9.940 29.545 10.150 30.395 ;
      RECT 10.820 28.315 11.030 30.395 ;
      RECT 11.700 29.545 11.910 30.395 ;
      RECT 7.740 30.605 7.950 31.735 ;
      RECT 8.065 40.185 8.275 42.250 ;
      RECT 8.575 40.185 8.785 42.250 ;
      RECT 10.825 40.185 11.035 42.250 ;
      RECT 11.335 40.185 11.545 42.250 ;
      RECT 12.140 30.605 12.350 31.735 ;
      RECT 13.740 30.605 13.950 31.735 ;
      RECT 12.580 29.545 12.790 30.395 ;
      RECT 7.555 40.185 7.765 43.890 ;
      RECT 9.085 40.185 9.295 43.890 ;
      RECT 10.315 40.185 10.525 43.890 ;
      RECT 11.845 40.185 12.055 43.890 ;
      RECT 13.075 40.185 13.285 43.890 ;
      RECT 13.585 40.185 13.795 43.890 ;
      RECT 14.095 40.185 14.305 43.890 ;
      RECT 14.605 40.185 14.815 43.890 ;
      RECT 8.620 30.605 8.830 32.965 ;
      RECT 9.500 30.605 9.710 32.965 ;
      RECT 7.300 37.895 7.510 39.975 ;
      RECT 7.810 37.895 8.020 39.975 ;
      RECT 8.320 39.125 8.530 39.975 ;
      RECT 8.830 37.895 9.040 39.975 ;
      RECT 9.340 37.895 9.550 39.975 ;
      RECT 10.060 37.895 10.270 39.975 ;
      RECT 10.570 37.895 10.780 39.975 ;
      RECT 0.820 33.495 1.030 44.710 ;
      RECT 11.080 39.125 11.290 39.975 ;
      RECT 11.590 37.895 11.800 39.975 ;
      RECT 12.100 37.895 12.310 39.975 ;
      RECT 12.820 37.895 13.030 39.975 ;
      RECT 6.625 6.995 6.925 13.235 ;
      RECT 6.625 0.330 6.925 5.465 ;
      RECT 14.245 4.665 15.585 4.925 ;
      RECT 7.765 1.230 8.025 1.490 ;
      RECT 7.790 0.510 8.000 1.230 ;
      RECT 7.300 10.455 7.510 11.895 ;
      RECT 8.180 10.455 8.390 11.895 ;
      RECT 9.060 9.225 9.270 11.895 ;
      RECT 9.940 10.455 10.150 11.895 ;
      RECT 10.820 9.225 11.030 11.895 ;
      RECT 11.700 10.455 11.910 11.895 ;
      RECT 12.580 10.455 12.790 11.895 ;
      RECT 13.300 10.455 13.510 11.895 ;
      RECT 14.180 10.455 14.390 11.895 ;
      RECT 15.060 9.225 15.270 11.895 ;
      RECT 7.740 12.075 7.950 12.645 ;
      RECT 12.140 12.075 12.350 12.645 ;
      RECT 13.740 12.075 13.950 12.645 ;
      RECT 8.620 12.075 8.830 13.055 ;
      RECT 9.500 12.075 9.710 13.055 ;
      RECT 10.380 12.075 10.590 13.055 ;
      RECT 11.260 12.075 11.470 13.055 ;
      RECT 14.620 12.075 14.830 13.055 ;
      RECT 15.500 12.075 15.710 13.055 ;
      RECT 8.845 1.230 10.185 1.490 ;
      RECT 7.300 15.595 7.510 20.725 ;
      RECT 7.810 15.595 8.020 20.725 ;
      RECT 8.320 18.055 8.530 20.725 ;
      RECT 8.830 15.595 9.040 20.725 ;
      RECT 9.340 18.055 9.550 20.725 ;
      RECT 9.850 15.595 10.060 20.725 ;
      RECT 10.360 15.595 10.570 20.725 ;
      RECT 11.080 15.595 11.290 20.725 ;
      RECT 11.590 15.595 11.800 20.725 ;
      RECT 12.100 18.055 12.310 20.725 ;
      RECT 12.610 15.595 12.820 20.725 ;
      RECT 13.120 18.055 13.330 20.725 ;
      RECT 13.630 15.595 13.840 20.725 ;
      RECT 14.140 15.595 14.350 20.725 ;
      RECT 14.860 16.415 15.070 21.145 ;
      RECT 15.370 19.285 15.580 21.145 ;
      RECT 11.005 1.230 12.345 1.490 ;
      RECT 13.165 1.230 14.505 1.490 ;
      RECT 15.325 1.230 15.585 1.490 ;
      RECT 15.350 0.920 15.560 1.230 ;
      RECT 7.765 4.665 9.105 4.925 ;
      RECT 9.925 4.665 11.265 4.925 ;
      RECT 12.085 4.665 13.425 4.925 ;
      RECT 16.425 0.330 16.725 5.465 ;
      RECT 31.165 6.995 31.465 13.235 ;
      RECT 26.120 19.285 26.330 20.725 ;
      RECT 27.000 15.185 27.210 20.725 ;
      RECT 27.880 19.285 28.090 20.725 ;
      RECT 25.740 11.515 25.950 12.645 ;
      RECT 30.140 11.515 30.350 12.645 ;
      RECT 15.880 16.415 16.090 21.145 ;
      RECT 30.580 10.455 30.790 11.305 ;
      RECT 19.300 10.455 19.510 11.305 ;
      RECT 20.180 10.455 20.390 11.305 ;
      RECT 21.060 7.585 21.270 11.305 ;
      RECT 21.940 10.455 22.150 11.305 ;
      RECT 22.820 7.585 23.030 11.305 ;
      RECT 16.380 12.075 16.590 13.055 ;
      RECT 17.260 12.075 17.470 13.055 ;
      RECT 20.620 11.515 20.830 13.055 ;
      RECT 21.500 11.515 21.710 13.055 ;
      RECT 22.380 11.515 22.590 13.055 ;
      RECT 23.260 11.515 23.470 13.055 ;
      RECT 26.620 11.515 26.830 13.055 ;
      RECT 27.500 11.515 27.710 13.055 ;
      RECT 28.380 11.515 28.590 13.055 ;
      RECT 29.260 11.515 29.470 13.055 ;
      RECT 23.700 10.455 23.910 11.305 ;
      RECT 24.580 10.455 24.790 11.305 ;
      RECT 25.300 10.455 25.510 11.305 ;
      RECT 26.180 10.455 26.390 11.305 ;
      RECT 27.060 7.585 27.270 11.305 ;
      RECT 15.940 10.455 16.150 11.895 ;
      RECT 16.820 9.225 17.030 11.895 ;
      RECT 17.700 10.455 17.910 11.895 ;
      RECT 18.580 10.455 18.790 11.895 ;
      RECT 27.940 10.455 28.150 11.305 ;
      RECT 28.820 7.585 29.030 11.305 ;
      RECT 29.700 10.455 29.910 11.305 ;
      RECT 18.140 12.075 18.350 12.645 ;
      RECT 19.740 11.515 19.950 12.645 ;
      RECT 24.140 11.515 24.350 12.645 ;
      RECT 16.600 19.285 16.810 20.725 ;
      RECT 17.480 15.595 17.690 20.725 ;
      RECT 18.360 19.285 18.570 20.725 ;
      RECT 19.240 15.595 19.450 20.725 ;
      RECT 20.120 19.285 20.330 20.725 ;
      RECT 21.000 15.595 21.210 20.725 ;
      RECT 21.880 19.285 22.090 20.725 ;
      RECT 22.760 15.595 22.970 20.725 ;
      RECT 23.640 19.285 23.850 20.725 ;
      RECT 24.360 19.285 24.570 20.725 ;
      RECT 25.240 15.185 25.450 20.725 ;
    LAYER Metal2 ;
      RECT 0.000 0.555 8.040 0.755 ;
      RECT 1.170 0.965 30.885 1.165 ;
      RECT 1.950 7.220 6.920 7.420 ;
      RECT 3.120 7.630 29.070 7.830 ;
      RECT 1.950 8.040 6.920 8.240 ;
      RECT 3.120 8.450 29.070 8.650 ;
      RECT 1.950 8.860 6.920 9.060 ;
      RECT 4.680 9.270 17.070 9.470 ;
      RECT 1.950 9.680 6.920 9.880 ;
      RECT 4.680 10.090 17.070 10.290 ;
      RECT 1.950 10.500 30.830 10.700 ;
      RECT 1.950 12.400 30.885 12.600 ;
      RECT 0.000 12.810 29.510 13.010 ;
      RECT 0.000 15.230 27.250 15.430 ;
      RECT 0.390 15.640 23.010 15.840 ;
      RECT 1.950 16.050 6.920 16.250 ;
      RECT 1.560 16.460 30.885 16.660 ;
      RECT 1.950 16.870 6.920 17.070 ;
      RECT 1.560 17.280 30.885 17.480 ;
      RECT 1.950 17.690 6.920 17.890 ;
      RECT 4.680 18.100 13.370 18.300 ;
      RECT 1.950 18.510 6.920 18.710 ;
      RECT 4.680 18.920 13.370 19.120 ;
      RECT 1.950 19.330 28.130 19.530 ;
      RECT 1.950 21.670 6.920 21.870 ;
      RECT 3.120 22.080 15.875 22.280 ;
      RECT 1.950 22.490 6.920 22.690 ;
      RECT 3.120 22.900 15.875 23.100 ;
      RECT 1.950 23.310 6.920 23.510 ;
      RECT 8.025 23.720 30.885 23.920 ;
      RECT 1.950 24.130 6.920 24.330 ;
      RECT 8.025 24.540 30.885 24.740 ;
      RECT 1.950 24.950 6.920 25.150 ;
      RECT 0.390 25.360 14.135 25.560 ;
      RECT 0.000 25.770 27.690 25.970 ;
      RECT 1.170 27.950 6.920 28.150 ;
      RECT 4.680 28.360 25.580 28.560 ;
      RECT 1.170 28.770 6.920 28.970 ;
      RECT 4.680 29.180 25.580 29.380 ;
      RECT 1.170 29.590 23.330 29.790 ;
      RECT 1.170 31.490 18.390 31.690 ;
      RECT 4.680 31.900 24.095 32.100 ;
      RECT 1.170 32.310 6.920 32.510 ;
      RECT 4.680 32.720 24.095 32.920 ;
      RECT 1.170 33.130 6.920 33.330 ;
      RECT 0.780 33.540 30.885 33.740 ;
      RECT 13.800 35.480 19.100 35.680 ;
      RECT 1.170 35.890 6.920 36.090 ;
      RECT 1.560 36.300 21.350 36.500 ;
      RECT 1.170 36.710 6.920 36.910 ;
      RECT 1.560 37.120 21.350 37.320 ;
      RECT 1.170 37.530 6.920 37.730 ;
      RECT 3.120 37.940 17.870 38.140 ;
      RECT 1.170 38.350 6.920 38.550 ;
      RECT 3.120 38.760 17.870 38.960 ;
      RECT 1.170 39.170 20.840 39.370 ;
      RECT 1.170 40.775 6.920 40.975 ;
      RECT 4.680 41.185 11.585 41.385 ;
      RECT 1.170 41.595 6.920 41.795 ;
      RECT 4.680 42.005 11.585 42.205 ;
      RECT 1.170 42.415 6.920 42.615 ;
      RECT 3.120 42.825 21.095 43.025 ;
      RECT 1.170 43.235 6.920 43.435 ;
      RECT 3.120 43.645 21.095 43.845 ;
      RECT 1.170 44.055 6.920 44.255 ;
      RECT 0.780 44.465 19.355 44.665 ;
  END
END dr_csl_saff

END LIBRARY
