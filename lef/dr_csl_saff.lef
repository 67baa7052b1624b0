VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dr_csl_saff
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 28.205 BY 46.500 ;
  SYMMETRY X Y ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.385 13.435 28.205 13.635 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.385 28.540 28.205 28.740 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.385 28.950 28.205 29.150 ;
    END
  END DB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.385 19.115 28.205 19.315 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.385 18.705 28.205 18.905 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 27.385 26.640 28.205 26.840 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 27.385 1.400 28.205 1.600 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.705 15.525 24.725 15.825 ;
      RECT 4.705 9.905 24.725 10.205 ;
      RECT 13.990 18.250 14.200 20.330 ;
      RECT 4.705 16.815 5.005 23.220 ;
      RECT 4.705 23.220 18.985 23.520 ;
      RECT 18.685 16.815 18.985 23.220 ;
      RECT 4.705 16.515 18.985 16.815 ;
      RECT 2.770 11.230 2.980 33.715 ;
      RECT 3.160 11.640 3.370 34.125 ;
      RECT 13.870 34.245 14.080 35.685 ;
      RECT 4.945 37.460 27.965 37.760 ;
      RECT 4.945 31.690 27.965 31.990 ;
      RECT 1.990 18.660 2.200 40.955 ;
      RECT 2.380 19.070 2.590 41.365 ;
      RECT 13.870 41.485 14.080 42.335 ;
      RECT 1.600 18.250 1.810 44.115 ;
      RECT 1.210 17.840 1.420 44.525 ;
      RECT 0.430 0.945 0.640 44.935 ;
      RECT 4.945 45.960 17.705 46.260 ;
      RECT 4.945 38.930 17.705 39.230 ;
      RECT 17.405 39.230 17.705 45.960 ;
      RECT 27.665 31.990 27.965 37.460 ;
      RECT 21.630 33.015 21.840 35.685 ;
      RECT 22.510 34.245 22.720 35.685 ;
      RECT 23.230 34.245 23.440 35.685 ;
      RECT 24.110 32.605 24.320 35.685 ;
      RECT 24.990 34.245 25.200 35.685 ;
      RECT 25.870 32.605 26.080 35.685 ;
      RECT 26.750 34.245 26.960 35.685 ;
      RECT 15.910 35.865 16.120 36.435 ;
      RECT 16.790 35.865 17.000 36.435 ;
      RECT 17.670 35.865 17.880 36.435 ;
      RECT 18.550 35.865 18.760 36.435 ;
      RECT 19.430 35.865 19.640 36.435 ;
      RECT 20.310 35.865 20.520 36.435 ;
      RECT 21.190 35.865 21.400 36.435 ;
      RECT 22.070 35.865 22.280 36.435 ;
      RECT 23.670 35.865 23.880 36.435 ;
      RECT 24.550 35.865 24.760 36.435 ;
      RECT 25.430 35.865 25.640 36.435 ;
      RECT 26.310 35.865 26.520 36.435 ;
      RECT 14.310 35.865 14.520 36.845 ;
      RECT 14.750 34.245 14.960 35.685 ;
      RECT 15.470 34.245 15.680 35.685 ;
      RECT 16.350 33.015 16.560 35.685 ;
      RECT 17.230 34.245 17.440 35.685 ;
      RECT 14.750 41.485 14.960 42.335 ;
      RECT 15.470 41.075 15.680 43.345 ;
      RECT 15.980 41.485 16.190 43.345 ;
      RECT 16.490 40.665 16.700 43.345 ;
      RECT 18.110 33.015 18.320 35.685 ;
      RECT 16.235 43.545 16.445 44.115 ;
      RECT 18.990 34.245 19.200 35.685 ;
      RECT 15.725 43.545 15.935 44.525 ;
      RECT 19.870 33.015 20.080 35.685 ;
      RECT 14.310 42.545 14.520 45.345 ;
      RECT 20.750 34.245 20.960 35.685 ;
      RECT 4.945 31.990 5.245 37.460 ;
      RECT 4.945 39.230 5.245 45.960 ;
      RECT 10.285 28.215 10.495 28.785 ;
      RECT 7.735 28.215 7.945 29.195 ;
      RECT 8.245 28.215 8.455 29.195 ;
      RECT 8.755 28.215 8.965 29.195 ;
      RECT 7.270 35.865 7.480 36.435 ;
      RECT 8.150 35.865 8.360 36.435 ;
      RECT 9.030 35.865 9.240 36.435 ;
      RECT 9.910 35.865 10.120 36.435 ;
      RECT 10.790 35.865 11.000 36.435 ;
      RECT 11.670 35.865 11.880 36.435 ;
      RECT 12.550 35.865 12.760 36.435 ;
      RECT 13.430 35.865 13.640 36.435 ;
      RECT 9.265 28.215 9.475 29.195 ;
      RECT 6.205 28.215 6.415 29.605 ;
      RECT 10.795 28.215 11.005 29.605 ;
      RECT 4.945 24.750 5.245 30.220 ;
      RECT 4.945 30.220 12.265 30.520 ;
      RECT 11.965 24.750 12.265 30.220 ;
      RECT 4.945 24.450 12.265 24.750 ;
      RECT 0.820 25.365 1.030 33.305 ;
      RECT 5.950 25.365 6.160 28.035 ;
      RECT 6.460 25.365 6.670 28.035 ;
      RECT 5.950 34.245 6.160 35.685 ;
      RECT 6.830 34.245 7.040 35.685 ;
      RECT 7.710 33.835 7.920 35.685 ;
      RECT 8.590 34.245 8.800 35.685 ;
      RECT 9.470 33.425 9.680 35.685 ;
      RECT 6.390 35.865 6.600 36.845 ;
      RECT 10.350 34.245 10.560 35.685 ;
      RECT 11.230 33.425 11.440 35.685 ;
      RECT 12.110 34.245 12.320 35.685 ;
      RECT 12.990 33.835 13.200 35.685 ;
      RECT 5.950 41.485 6.160 42.335 ;
      RECT 6.830 41.485 7.040 42.335 ;
      RECT 7.710 39.845 7.920 42.335 ;
      RECT 8.590 41.485 8.800 42.335 ;
      RECT 9.470 40.255 9.680 42.335 ;
      RECT 10.350 41.485 10.560 42.335 ;
      RECT 11.230 40.255 11.440 42.335 ;
      RECT 12.110 41.485 12.320 42.335 ;
      RECT 12.990 39.845 13.200 42.335 ;
      RECT 6.970 25.775 7.180 28.035 ;
      RECT 7.480 25.365 7.690 28.035 ;
      RECT 7.990 26.185 8.200 28.035 ;
      RECT 8.500 25.365 8.710 28.035 ;
      RECT 9.010 26.185 9.220 28.035 ;
      RECT 9.520 25.365 9.730 28.035 ;
      RECT 10.030 25.775 10.240 28.035 ;
      RECT 10.540 25.365 10.750 28.035 ;
      RECT 11.050 25.365 11.260 28.035 ;
      RECT 6.715 28.215 6.925 28.785 ;
      RECT 7.270 42.545 7.480 44.935 ;
      RECT 8.150 42.545 8.360 44.935 ;
      RECT 9.030 42.545 9.240 44.935 ;
      RECT 9.910 42.545 10.120 44.935 ;
      RECT 10.790 42.545 11.000 44.935 ;
      RECT 11.670 42.545 11.880 44.935 ;
      RECT 12.550 42.545 12.760 44.935 ;
      RECT 13.430 42.545 13.640 44.935 ;
      RECT 3.940 26.595 4.150 45.345 ;
      RECT 6.390 42.545 6.600 45.345 ;
      RECT 7.225 28.215 7.435 28.785 ;
      RECT 9.775 28.215 9.985 28.785 ;
      RECT 4.705 10.205 5.005 15.525 ;
      RECT 12.505 20.540 12.715 22.605 ;
      RECT 9.025 1.665 9.285 1.925 ;
      RECT 9.050 1.355 9.260 1.665 ;
      RECT 5.785 7.975 7.125 8.235 ;
      RECT 7.945 7.975 9.285 8.235 ;
      RECT 4.705 0.330 5.005 8.915 ;
      RECT 4.705 8.915 10.855 9.215 ;
      RECT 10.555 0.330 10.855 8.915 ;
      RECT 4.705 0.030 10.855 0.330 ;
      RECT 5.710 12.050 5.920 12.900 ;
      RECT 6.590 12.050 6.800 12.900 ;
      RECT 7.470 11.640 7.680 12.900 ;
      RECT 8.350 12.050 8.560 12.900 ;
      RECT 9.230 11.230 9.440 12.900 ;
      RECT 10.110 12.050 10.320 12.900 ;
      RECT 10.990 11.230 11.200 12.900 ;
      RECT 11.870 12.050 12.080 12.900 ;
      RECT 12.750 11.640 12.960 12.900 ;
      RECT 13.630 12.050 13.840 12.900 ;
      RECT 8.790 13.110 9.000 14.090 ;
      RECT 9.670 13.110 9.880 14.090 ;
      RECT 10.550 13.110 10.760 14.090 ;
      RECT 11.430 13.110 11.640 14.090 ;
      RECT 7.030 13.110 7.240 14.500 ;
      RECT 7.910 13.110 8.120 14.500 ;
      RECT 12.310 13.110 12.520 14.500 ;
      RECT 13.190 13.110 13.400 14.500 ;
      RECT 6.150 13.110 6.360 14.910 ;
      RECT 5.785 1.665 6.045 1.925 ;
      RECT 5.810 0.945 6.020 1.665 ;
      RECT 0.040 10.820 0.250 17.720 ;
      RECT 3.550 1.355 3.760 19.770 ;
      RECT 5.710 17.840 5.920 20.330 ;
      RECT 6.220 17.840 6.430 20.330 ;
      RECT 6.730 19.480 6.940 20.330 ;
      RECT 7.240 18.250 7.450 20.330 ;
      RECT 7.750 18.250 7.960 20.330 ;
      RECT 8.470 18.250 8.680 20.330 ;
      RECT 8.980 18.250 9.190 20.330 ;
      RECT 9.490 19.480 9.700 20.330 ;
      RECT 10.000 17.840 10.210 20.330 ;
      RECT 10.510 17.840 10.720 20.330 ;
      RECT 11.230 17.840 11.440 20.330 ;
      RECT 11.740 17.840 11.950 20.330 ;
      RECT 12.250 17.430 12.460 20.330 ;
      RECT 12.760 18.250 12.970 20.330 ;
      RECT 13.270 18.250 13.480 20.330 ;
      RECT 6.865 1.665 8.205 1.925 ;
      RECT 6.475 20.540 6.685 21.375 ;
      RECT 9.745 20.540 9.955 21.375 ;
      RECT 6.985 20.540 7.195 21.785 ;
      RECT 9.235 20.540 9.445 21.785 ;
      RECT 7.495 20.540 7.705 22.195 ;
      RECT 8.725 20.540 8.935 22.195 ;
      RECT 11.995 20.540 12.205 22.195 ;
      RECT 13.015 20.540 13.225 22.195 ;
      RECT 5.965 20.540 6.175 22.605 ;
      RECT 10.255 20.540 10.465 22.605 ;
      RECT 11.485 20.540 11.695 22.605 ;
      RECT 24.425 10.205 24.725 15.525 ;
      RECT 16.030 17.840 16.240 20.330 ;
      RECT 16.750 19.070 16.960 20.625 ;
      RECT 17.260 19.480 17.470 20.625 ;
      RECT 17.770 18.660 17.980 20.625 ;
      RECT 16.250 12.050 16.460 12.900 ;
      RECT 15.485 13.110 15.695 14.090 ;
      RECT 19.775 13.110 19.985 14.090 ;
      RECT 16.760 11.230 16.970 12.900 ;
      RECT 17.270 11.230 17.480 12.900 ;
      RECT 17.990 11.230 18.200 12.900 ;
      RECT 18.500 11.230 18.710 12.900 ;
      RECT 17.015 13.110 17.225 14.500 ;
      RECT 14.245 20.540 14.455 22.195 ;
      RECT 15.265 20.540 15.475 22.195 ;
      RECT 17.515 20.805 17.725 22.195 ;
      RECT 18.245 13.110 18.455 14.500 ;
      RECT 19.010 12.050 19.220 12.900 ;
      RECT 14.070 13.110 14.280 14.910 ;
      RECT 19.520 11.640 19.730 12.900 ;
      RECT 14.755 20.540 14.965 22.605 ;
      RECT 15.775 20.540 15.985 22.605 ;
      RECT 17.005 20.805 17.215 22.605 ;
      RECT 20.030 11.640 20.240 12.900 ;
      RECT 20.750 11.230 20.960 12.900 ;
      RECT 21.260 11.640 21.470 12.900 ;
      RECT 21.770 11.230 21.980 12.900 ;
      RECT 22.490 12.050 22.700 12.900 ;
      RECT 23.000 10.820 23.210 12.900 ;
      RECT 23.510 12.050 23.720 12.900 ;
      RECT 15.995 13.110 16.205 13.680 ;
      RECT 16.505 13.110 16.715 13.680 ;
      RECT 18.755 13.110 18.965 13.680 ;
      RECT 19.265 13.110 19.475 13.680 ;
      RECT 21.005 13.110 21.215 13.680 ;
      RECT 21.515 13.110 21.725 13.680 ;
      RECT 22.745 13.110 22.955 13.680 ;
      RECT 23.255 13.110 23.465 13.680 ;
      RECT 14.510 12.050 14.720 12.900 ;
      RECT 15.230 11.640 15.440 12.900 ;
      RECT 15.740 11.640 15.950 12.900 ;
      RECT 14.500 18.250 14.710 20.330 ;
      RECT 15.010 17.430 15.220 20.330 ;
      RECT 15.520 17.840 15.730 20.330 ;
    LAYER Metal2 ;
      RECT 0.390 0.990 6.060 1.190 ;
      RECT 3.510 1.400 27.385 1.600 ;
      RECT 0.000 10.865 23.250 11.065 ;
      RECT 2.730 11.275 22.020 11.475 ;
      RECT 3.120 11.685 21.510 11.885 ;
      RECT 3.510 12.095 23.760 12.295 ;
      RECT 15.955 13.435 27.385 13.635 ;
      RECT 3.120 13.845 20.025 14.045 ;
      RECT 2.730 14.255 18.495 14.455 ;
      RECT 3.510 14.665 14.320 14.865 ;
      RECT 0.000 17.475 15.260 17.675 ;
      RECT 1.170 17.885 16.280 18.085 ;
      RECT 1.560 18.295 14.750 18.495 ;
      RECT 1.950 18.705 27.385 18.905 ;
      RECT 2.340 19.115 27.385 19.315 ;
      RECT 3.510 19.525 17.510 19.725 ;
      RECT 3.120 21.130 9.995 21.330 ;
      RECT 2.730 21.540 9.485 21.740 ;
      RECT 1.560 21.950 17.765 22.150 ;
      RECT 1.170 22.360 17.255 22.560 ;
      RECT 0.780 25.410 11.300 25.610 ;
      RECT 2.730 25.820 10.280 26.020 ;
      RECT 3.120 26.230 9.260 26.430 ;
      RECT 3.900 26.640 27.385 26.840 ;
      RECT 6.675 28.540 27.385 28.740 ;
      RECT 7.695 28.950 27.385 29.150 ;
      RECT 0.780 29.360 11.045 29.560 ;
      RECT 0.390 32.650 26.120 32.850 ;
      RECT 0.780 33.060 21.880 33.260 ;
      RECT 2.730 33.470 11.480 33.670 ;
      RECT 3.120 33.880 13.240 34.080 ;
      RECT 3.900 34.290 27.000 34.490 ;
      RECT 0.390 36.190 26.560 36.390 ;
      RECT 3.900 36.600 14.560 36.800 ;
      RECT 1.170 39.890 13.240 40.090 ;
      RECT 1.560 40.300 11.480 40.500 ;
      RECT 1.950 40.710 16.740 40.910 ;
      RECT 2.340 41.120 15.720 41.320 ;
      RECT 3.900 41.530 16.230 41.730 ;
      RECT 1.560 43.870 16.485 44.070 ;
      RECT 1.170 44.280 15.975 44.480 ;
      RECT 0.390 44.690 13.680 44.890 ;
      RECT 3.900 45.100 14.560 45.300 ;
  END
END dr_csl_saff

END LIBRARY
