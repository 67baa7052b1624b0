VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dr_csl_saff
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 24.590 BY 34.290 ;
  SYMMETRY X Y ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 9.855 0.820 10.055 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 22.945 0.820 23.145 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.770 23.355 24.590 23.555 ;
    END
  END DB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 5.315 0.820 5.515 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.770 6.135 24.590 6.335 ;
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
        RECT 0.000 33.750 24.590 34.290 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 11.800 10.630 12.520 10.920 ;
      RECT 12.190 8.840 12.400 10.630 ;
      RECT 12.190 15.950 12.400 16.520 ;
      RECT 10.390 17.090 11.110 17.350 ;
      RECT 13.480 17.090 14.200 17.350 ;
      RECT 6.295 16.920 6.505 18.280 ;
      RECT 6.805 17.110 7.015 18.280 ;
      RECT 7.825 17.110 8.035 18.280 ;
      RECT 8.845 17.110 9.055 18.280 ;
      RECT 9.355 16.920 9.565 18.280 ;
      RECT 15.025 16.920 15.235 18.280 ;
      RECT 15.535 17.110 15.745 18.280 ;
      RECT 16.555 17.110 16.765 18.280 ;
      RECT 17.575 17.110 17.785 18.280 ;
      RECT 18.085 16.920 18.295 18.280 ;
      RECT 11.935 16.740 12.145 19.100 ;
      RECT 5.410 14.310 5.620 19.920 ;
      RECT 7.315 17.110 7.525 19.920 ;
      RECT 17.065 17.110 17.275 19.920 ;
      RECT 18.970 14.310 19.180 19.920 ;
      RECT 0.180 0.330 0.390 20.480 ;
      RECT 24.200 0.330 24.410 20.480 ;
      RECT 0.000 0.000 24.590 0.330 ;
      RECT 8.335 17.110 8.545 18.810 ;
      RECT 12.445 16.740 12.655 19.630 ;
      RECT 16.045 17.110 16.255 18.810 ;
      RECT 12.140 24.130 12.350 26.170 ;
      RECT 11.460 26.170 13.710 26.430 ;
      RECT 21.860 6.910 22.070 28.100 ;
      RECT 2.520 7.730 2.730 28.920 ;
      RECT 1.740 5.270 1.950 30.560 ;
      RECT 22.640 6.090 22.850 31.380 ;
      RECT 0.570 5.680 0.780 33.420 ;
      RECT 6.700 32.850 15.750 33.110 ;
      RECT 23.810 5.680 24.020 33.420 ;
      RECT 0.000 33.750 24.590 34.290 ;
      RECT 15.910 19.100 16.120 22.300 ;
      RECT 12.580 19.920 12.790 22.300 ;
      RECT 12.445 19.630 12.790 19.920 ;
      RECT 15.910 18.810 16.255 19.100 ;
      RECT 24.200 20.860 24.410 33.750 ;
      RECT 18.560 18.810 18.770 22.400 ;
      RECT 19.240 20.860 19.450 22.400 ;
      RECT 19.920 19.630 20.130 22.400 ;
      RECT 20.600 20.860 20.810 22.400 ;
      RECT 17.200 20.860 17.410 22.620 ;
      RECT 17.200 22.620 17.750 22.880 ;
      RECT 20.940 22.620 21.490 22.880 ;
      RECT 21.280 20.860 21.490 22.620 ;
      RECT 12.835 22.480 13.045 23.600 ;
      RECT 13.345 22.480 13.555 23.600 ;
      RECT 14.635 22.480 15.355 22.740 ;
      RECT 14.635 22.740 14.845 23.600 ;
      RECT 15.655 22.480 16.375 22.740 ;
      RECT 15.655 22.740 15.865 23.600 ;
      RECT 18.220 22.620 20.470 22.880 ;
      RECT 18.900 22.880 19.110 24.420 ;
      RECT 19.835 24.950 20.045 26.340 ;
      RECT 13.735 17.530 13.945 18.280 ;
      RECT 15.640 24.130 15.850 26.170 ;
      RECT 15.640 26.170 16.530 26.430 ;
      RECT 17.780 24.130 17.990 26.170 ;
      RECT 17.780 26.170 18.670 26.430 ;
      RECT 13.090 20.450 13.300 22.300 ;
      RECT 13.225 17.530 13.435 18.810 ;
      RECT 13.600 19.100 13.810 22.300 ;
      RECT 13.225 18.810 13.810 19.100 ;
      RECT 13.160 26.610 13.370 28.920 ;
      RECT 15.300 26.610 15.510 28.920 ;
      RECT 16.660 26.610 16.870 28.920 ;
      RECT 17.440 26.610 17.650 28.920 ;
      RECT 18.800 26.610 19.010 28.920 ;
      RECT 12.480 26.610 12.690 29.740 ;
      RECT 13.840 26.610 14.050 29.740 ;
      RECT 19.580 26.560 19.790 29.740 ;
      RECT 14.380 20.450 14.590 22.300 ;
      RECT 23.420 20.450 23.630 30.970 ;
      RECT 20.090 26.560 20.300 31.380 ;
      RECT 14.890 19.630 15.100 22.300 ;
      RECT 12.480 30.680 12.690 32.630 ;
      RECT 13.160 29.450 13.370 32.630 ;
      RECT 13.840 30.680 14.050 32.630 ;
      RECT 14.520 26.430 14.730 32.630 ;
      RECT 14.180 26.170 14.730 26.430 ;
      RECT 15.200 30.680 15.410 32.630 ;
      RECT 15.880 29.450 16.190 29.740 ;
      RECT 15.880 29.740 16.090 32.630 ;
      RECT 15.980 26.610 16.190 29.450 ;
      RECT 16.660 29.450 16.870 32.630 ;
      RECT 17.340 29.860 17.550 32.630 ;
      RECT 18.020 29.450 18.330 29.740 ;
      RECT 18.020 29.740 18.230 32.630 ;
      RECT 18.120 26.610 18.330 29.450 ;
      RECT 15.400 20.450 15.610 22.300 ;
      RECT 14.245 17.530 14.455 19.920 ;
      RECT 17.000 32.850 17.890 33.110 ;
      RECT 17.000 33.110 17.210 33.420 ;
      RECT 16.420 20.450 16.630 22.300 ;
      RECT 17.880 20.860 18.090 22.400 ;
      RECT 10.780 33.110 10.990 33.420 ;
      RECT 8.335 18.810 8.680 19.100 ;
      RECT 8.470 19.100 8.680 22.300 ;
      RECT 0.180 20.860 0.390 33.750 ;
      RECT 8.980 20.450 9.190 22.300 ;
      RECT 3.100 20.860 3.310 22.620 ;
      RECT 3.100 22.620 3.650 22.880 ;
      RECT 6.840 22.620 7.390 22.880 ;
      RECT 7.180 20.860 7.390 22.620 ;
      RECT 9.490 19.630 9.700 22.300 ;
      RECT 10.000 20.450 10.210 22.300 ;
      RECT 4.290 26.560 4.500 29.740 ;
      RECT 5.580 26.170 6.130 26.430 ;
      RECT 5.580 26.430 5.790 29.740 ;
      RECT 9.660 26.430 9.870 29.740 ;
      RECT 9.320 26.170 9.870 26.430 ;
      RECT 11.120 26.610 11.330 29.740 ;
      RECT 8.215 22.480 8.935 22.740 ;
      RECT 8.215 22.740 8.425 23.600 ;
      RECT 9.235 22.480 9.955 22.740 ;
      RECT 9.235 22.740 9.445 23.600 ;
      RECT 11.035 22.480 11.245 23.600 ;
      RECT 11.545 22.480 11.755 23.600 ;
      RECT 0.960 20.450 1.170 30.970 ;
      RECT 10.780 18.810 11.365 19.100 ;
      RECT 11.155 17.530 11.365 18.810 ;
      RECT 10.780 19.100 10.990 22.300 ;
      RECT 4.800 26.560 5.010 31.380 ;
      RECT 11.290 20.450 11.500 22.300 ;
      RECT 3.780 20.860 3.990 22.400 ;
      RECT 6.360 29.740 6.570 32.630 ;
      RECT 6.260 26.610 6.470 29.450 ;
      RECT 6.260 29.450 6.570 29.740 ;
      RECT 7.040 30.680 7.250 32.630 ;
      RECT 7.720 29.740 7.930 32.630 ;
      RECT 7.620 26.610 7.830 29.450 ;
      RECT 7.620 29.450 7.930 29.740 ;
      RECT 8.400 30.680 8.610 32.630 ;
      RECT 9.080 29.740 9.290 32.630 ;
      RECT 8.980 26.610 9.190 29.450 ;
      RECT 8.980 29.450 9.290 29.740 ;
      RECT 9.760 30.680 9.970 32.630 ;
      RECT 10.440 26.170 10.990 26.430 ;
      RECT 10.440 26.430 10.650 32.630 ;
      RECT 11.120 30.680 11.330 32.630 ;
      RECT 11.800 29.450 12.010 32.630 ;
      RECT 4.460 19.630 4.670 22.400 ;
      RECT 4.120 22.620 6.370 22.880 ;
      RECT 4.800 22.880 5.010 24.420 ;
      RECT 5.140 20.860 5.350 22.400 ;
      RECT 4.545 24.950 4.755 26.340 ;
      RECT 5.820 18.810 6.030 22.400 ;
      RECT 7.280 24.130 7.490 26.170 ;
      RECT 6.600 26.170 8.850 26.430 ;
      RECT 6.500 20.860 6.710 22.400 ;
      RECT 11.800 19.630 12.010 22.300 ;
      RECT 10.135 17.530 10.345 19.920 ;
      RECT 7.960 20.450 8.170 22.300 ;
      RECT 10.645 17.530 10.855 18.280 ;
      RECT 6.940 26.610 7.150 28.920 ;
      RECT 8.300 26.610 8.510 28.920 ;
      RECT 11.800 26.610 12.010 28.920 ;
      RECT 11.800 10.920 12.010 13.170 ;
      RECT 4.275 1.270 4.535 1.530 ;
      RECT 4.300 0.330 4.510 1.270 ;
      RECT 10.390 15.950 10.600 17.090 ;
      RECT 9.100 16.660 9.565 16.920 ;
      RECT 6.295 16.660 6.760 16.920 ;
      RECT 8.710 12.270 8.920 13.810 ;
      RECT 9.220 11.450 9.430 13.810 ;
      RECT 10.000 11.450 10.600 11.740 ;
      RECT 10.000 11.740 10.210 13.810 ;
      RECT 10.390 8.840 10.600 11.450 ;
      RECT 10.510 12.270 10.720 13.810 ;
      RECT 11.020 10.920 11.230 13.810 ;
      RECT 10.900 8.840 11.110 10.630 ;
      RECT 10.900 10.630 11.230 10.920 ;
      RECT 8.965 14.030 9.175 14.600 ;
      RECT 10.255 14.030 10.465 14.600 ;
      RECT 12.055 13.430 12.265 14.600 ;
      RECT 10.765 14.030 10.975 15.420 ;
      RECT 4.300 4.770 4.510 5.970 ;
      RECT 4.275 4.510 4.535 4.770 ;
      RECT 7.060 14.310 7.270 16.660 ;
      RECT 7.060 16.660 7.780 16.920 ;
      RECT 8.080 15.130 8.665 15.420 ;
      RECT 8.080 15.420 8.290 16.660 ;
      RECT 8.080 16.660 8.800 16.920 ;
      RECT 8.455 14.030 8.665 15.130 ;
      RECT 10.135 6.910 10.345 8.660 ;
      RECT 10.645 7.320 10.855 8.660 ;
      RECT 11.155 6.910 11.365 8.660 ;
      RECT 11.935 6.910 12.145 8.660 ;
      RECT 8.845 6.500 9.055 9.350 ;
      RECT 9.355 5.270 9.565 9.350 ;
      RECT 9.100 9.530 9.310 10.920 ;
      RECT 4.275 2.350 4.535 3.690 ;
      RECT 8.200 10.630 8.410 13.810 ;
      RECT 13.480 15.950 13.690 17.090 ;
      RECT 17.830 16.660 18.295 16.920 ;
      RECT 15.025 16.660 15.490 16.920 ;
      RECT 12.310 10.920 12.520 13.170 ;
      RECT 12.445 7.320 12.655 8.660 ;
      RECT 12.955 6.910 13.165 8.660 ;
      RECT 15.925 13.430 16.135 14.600 ;
      RECT 13.090 11.740 13.300 13.170 ;
      RECT 12.700 8.840 12.910 11.450 ;
      RECT 12.700 11.450 13.300 11.740 ;
      RECT 13.345 13.430 13.555 15.420 ;
      RECT 14.635 13.430 14.845 15.420 ;
      RECT 17.220 9.810 17.430 16.240 ;
      RECT 13.600 11.450 13.810 13.170 ;
      RECT 14.380 11.450 14.590 13.170 ;
      RECT 14.890 11.450 15.490 11.740 ;
      RECT 14.890 11.740 15.100 13.170 ;
      RECT 15.280 9.530 15.490 11.450 ;
      RECT 15.790 15.130 16.000 16.660 ;
      RECT 15.790 16.660 16.510 16.920 ;
      RECT 16.810 14.310 17.020 16.660 ;
      RECT 16.810 16.660 17.530 16.920 ;
      RECT 15.670 10.630 15.880 13.170 ;
      RECT 16.180 10.630 16.390 13.170 ;
      RECT 13.735 6.500 13.945 8.710 ;
      RECT 14.245 7.320 14.455 8.710 ;
      RECT 18.835 3.430 19.095 4.770 ;
      RECT 18.835 1.270 19.095 2.610 ;
      RECT 15.025 6.500 15.235 9.350 ;
      RECT 15.535 5.270 15.745 9.350 ;
      RECT 13.990 8.890 14.200 10.100 ;
    LAYER Metal2 ;
      RECT 0.820 5.315 9.605 5.515 ;
      RECT 0.530 5.725 24.060 5.925 ;
      RECT 14.985 6.135 23.770 6.335 ;
      RECT 0.140 6.545 24.450 6.745 ;
      RECT 11.115 6.955 22.110 7.155 ;
      RECT 10.605 7.365 14.495 7.565 ;
      RECT 2.480 7.775 13.475 7.975 ;
      RECT 0.820 9.855 17.470 10.055 ;
      RECT 2.480 10.675 16.430 10.875 ;
      RECT 8.160 11.495 22.110 11.695 ;
      RECT 0.140 12.315 24.450 12.515 ;
      RECT 7.020 14.355 19.220 14.555 ;
      RECT 5.370 15.175 17.570 15.375 ;
      RECT 10.350 15.995 17.470 16.195 ;
      RECT 0.140 18.035 24.450 18.235 ;
      RECT 4.420 18.855 20.170 19.055 ;
      RECT 4.420 19.675 20.170 19.875 ;
      RECT 0.920 20.495 23.670 20.695 ;
      RECT 0.140 20.905 24.450 21.105 ;
      RECT 0.820 22.945 15.905 23.145 ;
      RECT 8.685 23.355 23.770 23.555 ;
      RECT 0.530 24.175 24.060 24.375 ;
      RECT 19.795 24.995 22.110 25.195 ;
      RECT 2.480 25.815 4.795 26.015 ;
      RECT 5.540 27.855 22.110 28.055 ;
      RECT 2.480 28.675 19.050 28.875 ;
      RECT 0.140 29.495 24.450 29.695 ;
      RECT 0.530 29.905 24.060 30.105 ;
      RECT 1.700 30.315 5.050 30.515 ;
      RECT 0.920 30.725 23.670 30.925 ;
      RECT 19.540 31.135 22.890 31.335 ;
      RECT 0.530 33.175 24.060 33.375 ;
  END
END dr_csl_saff

END LIBRARY
