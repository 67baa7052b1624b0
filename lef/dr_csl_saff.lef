VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dr_csl_saff
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 21.470 BY 35.385 ;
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
        RECT 0.000 29.905 0.820 30.105 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.650 30.725 21.470 30.925 ;
    END
  END DB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 18.035 0.820 18.235 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.650 18.445 21.470 18.645 ;
    END
  END QB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 21.470 0.330 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 34.845 21.470 35.385 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 10.375 8.620 10.840 8.880 ;
      RECT 10.630 16.090 10.840 17.300 ;
      RECT 8.575 17.530 8.785 18.280 ;
      RECT 9.595 17.530 9.805 18.280 ;
      RECT 10.885 17.480 11.095 18.280 ;
      RECT 11.665 17.530 11.875 18.280 ;
      RECT 12.685 17.530 12.895 18.280 ;
      RECT 7.795 16.840 8.005 18.690 ;
      RECT 13.975 16.840 14.185 18.690 ;
      RECT 7.285 16.840 7.495 19.510 ;
      RECT 10.375 17.480 10.585 19.510 ;
      RECT 13.465 16.840 13.675 19.510 ;
      RECT 6.430 14.450 6.640 20.740 ;
      RECT 9.085 17.530 9.295 20.740 ;
      RECT 12.175 17.530 12.385 20.740 ;
      RECT 14.830 14.450 15.040 20.740 ;
      RECT 0.180 0.330 0.390 20.890 ;
      RECT 21.080 0.330 21.290 20.890 ;
      RECT 0.000 0.000 21.470 0.330 ;
      RECT 3.525 10.770 3.735 26.470 ;
      RECT 17.735 10.770 17.945 26.470 ;
      RECT 5.140 31.810 14.190 32.070 ;
      RECT 0.570 5.270 0.780 34.650 ;
      RECT 20.690 5.270 20.900 34.650 ;
      RECT 0.000 34.845 21.470 35.385 ;
      RECT 12.960 32.290 13.170 34.845 ;
      RECT 14.320 32.290 14.530 34.845 ;
      RECT 15.100 32.290 15.310 34.845 ;
      RECT 16.460 32.290 16.670 34.845 ;
      RECT 11.600 32.290 11.810 34.845 ;
      RECT 21.080 21.270 21.290 34.845 ;
      RECT 15.100 21.270 15.310 22.760 ;
      RECT 15.880 21.270 16.090 22.810 ;
      RECT 16.390 17.990 16.600 22.810 ;
      RECT 16.135 23.030 16.345 24.010 ;
      RECT 16.800 20.040 17.010 24.010 ;
      RECT 11.360 22.940 14.970 23.200 ;
      RECT 12.720 23.200 12.930 24.830 ;
      RECT 11.020 21.270 11.230 22.760 ;
      RECT 11.700 20.040 11.910 22.760 ;
      RECT 11.020 25.360 11.230 29.260 ;
      RECT 11.530 27.000 11.740 29.260 ;
      RECT 12.040 25.360 12.250 29.260 ;
      RECT 12.820 27.000 13.030 29.260 ;
      RECT 13.330 25.360 13.540 29.260 ;
      RECT 13.840 27.000 14.050 29.260 ;
      RECT 14.350 25.360 14.560 29.260 ;
      RECT 14.860 27.000 15.070 29.260 ;
      RECT 16.320 27.820 16.530 29.360 ;
      RECT 17.000 25.360 17.210 29.360 ;
      RECT 17.680 27.820 17.890 29.360 ;
      RECT 18.360 25.360 18.570 29.360 ;
      RECT 19.040 27.820 19.250 29.360 ;
      RECT 15.640 27.820 15.850 29.580 ;
      RECT 15.640 29.580 16.190 29.840 ;
      RECT 19.380 29.580 19.930 29.840 ;
      RECT 19.720 27.820 19.930 29.580 ;
      RECT 11.275 29.440 11.485 30.970 ;
      RECT 11.785 29.440 11.995 30.970 ;
      RECT 13.075 29.440 13.795 29.700 ;
      RECT 13.075 29.700 13.285 30.970 ;
      RECT 14.095 29.440 14.815 29.700 ;
      RECT 14.095 29.700 14.305 30.970 ;
      RECT 16.660 29.580 18.910 29.840 ;
      RECT 17.340 29.840 17.550 31.790 ;
      RECT 12.380 21.270 12.590 22.760 ;
      RECT 15.440 31.500 15.650 31.810 ;
      RECT 15.440 31.810 16.330 32.070 ;
      RECT 10.920 32.290 11.130 33.830 ;
      RECT 12.280 32.290 12.490 33.830 ;
      RECT 13.640 32.290 13.850 33.830 ;
      RECT 20.300 27.000 20.510 33.830 ;
      RECT 13.060 20.040 13.270 22.760 ;
      RECT 15.780 32.290 15.990 34.650 ;
      RECT 13.740 21.270 13.950 22.760 ;
      RECT 14.420 20.040 14.630 22.760 ;
      RECT 6.160 32.290 6.370 34.845 ;
      RECT 7.520 32.290 7.730 34.845 ;
      RECT 8.880 32.290 9.090 34.845 ;
      RECT 10.240 32.290 10.450 34.845 ;
      RECT 9.220 31.500 9.430 31.810 ;
      RECT 0.180 21.270 0.390 34.845 ;
      RECT 4.800 32.290 5.010 34.845 ;
      RECT 3.580 27.820 3.790 29.360 ;
      RECT 4.260 25.360 4.470 29.360 ;
      RECT 4.940 27.820 5.150 29.360 ;
      RECT 6.500 22.940 10.110 23.200 ;
      RECT 7.860 23.200 8.070 24.830 ;
      RECT 8.880 21.270 9.090 22.760 ;
      RECT 9.560 20.040 9.770 22.760 ;
      RECT 10.240 21.270 10.450 22.760 ;
      RECT 6.400 27.000 6.610 29.260 ;
      RECT 1.540 27.820 1.750 29.580 ;
      RECT 1.540 29.580 2.090 29.840 ;
      RECT 5.280 29.580 5.830 29.840 ;
      RECT 5.620 27.820 5.830 29.580 ;
      RECT 6.910 25.360 7.120 29.260 ;
      RECT 7.420 27.000 7.630 29.260 ;
      RECT 6.655 29.440 7.375 29.700 ;
      RECT 6.655 29.700 6.865 30.970 ;
      RECT 7.675 29.440 8.395 29.700 ;
      RECT 7.675 29.700 7.885 30.970 ;
      RECT 9.475 29.440 9.685 30.970 ;
      RECT 9.985 29.440 10.195 30.970 ;
      RECT 7.930 25.360 8.140 29.260 ;
      RECT 8.440 27.000 8.650 29.260 ;
      RECT 9.220 25.360 9.430 29.260 ;
      RECT 9.730 27.000 9.940 29.260 ;
      RECT 2.560 29.580 4.810 29.840 ;
      RECT 3.240 29.840 3.450 31.790 ;
      RECT 10.240 25.360 10.450 29.260 ;
      RECT 4.870 21.270 5.080 22.810 ;
      RECT 5.380 17.990 5.590 22.810 ;
      RECT 0.960 27.000 1.170 33.830 ;
      RECT 5.480 32.290 5.690 33.830 ;
      RECT 6.840 32.290 7.050 33.830 ;
      RECT 8.200 32.290 8.410 33.830 ;
      RECT 9.560 32.290 9.770 33.830 ;
      RECT 6.160 21.270 6.370 22.760 ;
      RECT 6.840 20.040 7.050 22.760 ;
      RECT 4.460 20.040 4.670 24.010 ;
      RECT 5.125 23.030 5.335 24.010 ;
      RECT 7.520 21.270 7.730 22.760 ;
      RECT 8.200 20.040 8.410 22.760 ;
      RECT 2.220 27.820 2.430 29.360 ;
      RECT 2.900 25.360 3.110 29.360 ;
      RECT 2.740 0.330 2.950 1.270 ;
      RECT 10.375 8.880 10.585 10.240 ;
      RECT 2.715 1.270 2.975 1.530 ;
      RECT 7.300 6.910 7.510 8.620 ;
      RECT 7.300 8.620 8.020 8.880 ;
      RECT 8.320 6.910 8.530 8.620 ;
      RECT 8.320 8.620 9.040 8.880 ;
      RECT 4.990 6.090 5.200 9.050 ;
      RECT 4.990 9.050 5.710 9.310 ;
      RECT 4.735 9.490 4.945 10.240 ;
      RECT 5.755 9.490 5.965 10.240 ;
      RECT 6.535 8.620 7.000 8.880 ;
      RECT 6.535 8.880 6.745 10.240 ;
      RECT 7.045 9.070 7.255 10.240 ;
      RECT 8.065 9.070 8.275 10.240 ;
      RECT 9.085 9.070 9.295 10.240 ;
      RECT 9.595 8.880 9.805 10.240 ;
      RECT 9.340 8.620 9.805 8.880 ;
      RECT 2.715 2.350 2.975 3.690 ;
      RECT 8.575 9.070 8.785 11.060 ;
      RECT 4.325 6.910 4.535 11.880 ;
      RECT 5.245 9.490 5.455 11.880 ;
      RECT 7.675 11.880 7.885 11.900 ;
      RECT 7.555 9.070 7.765 11.590 ;
      RECT 7.555 11.590 7.885 11.880 ;
      RECT 7.675 11.900 8.395 12.160 ;
      RECT 9.475 10.770 9.685 12.500 ;
      RECT 9.475 12.500 10.195 12.760 ;
      RECT 7.420 12.380 7.630 13.920 ;
      RECT 8.440 12.380 8.650 13.920 ;
      RECT 9.220 13.020 9.430 15.560 ;
      RECT 9.730 13.020 9.940 15.560 ;
      RECT 10.240 13.020 10.450 15.560 ;
      RECT 7.540 15.270 8.140 15.560 ;
      RECT 7.540 15.560 7.750 16.660 ;
      RECT 7.930 12.380 8.140 15.270 ;
      RECT 2.740 4.770 2.950 5.560 ;
      RECT 2.715 4.510 2.975 4.770 ;
      RECT 8.830 14.450 9.040 17.090 ;
      RECT 8.830 17.090 9.550 17.350 ;
      RECT 17.275 1.270 17.535 2.610 ;
      RECT 10.885 9.070 11.095 10.240 ;
      RECT 12.820 12.380 13.030 13.920 ;
      RECT 13.840 12.380 14.050 13.920 ;
      RECT 11.020 13.020 11.230 14.740 ;
      RECT 11.530 13.020 11.740 14.740 ;
      RECT 12.040 13.020 12.250 14.740 ;
      RECT 11.905 9.070 12.115 10.240 ;
      RECT 12.925 9.070 13.135 10.240 ;
      RECT 13.435 8.880 13.645 10.240 ;
      RECT 13.180 8.620 13.645 8.880 ;
      RECT 18.535 6.090 18.745 16.380 ;
      RECT 15.505 9.490 15.715 10.240 ;
      RECT 13.330 12.380 13.540 14.450 ;
      RECT 13.720 14.740 13.930 16.660 ;
      RECT 13.330 14.450 13.930 14.740 ;
      RECT 16.525 9.490 16.735 10.240 ;
      RECT 11.140 6.910 11.350 8.620 ;
      RECT 11.140 8.620 11.860 8.880 ;
      RECT 11.920 15.270 12.130 17.090 ;
      RECT 11.920 17.090 12.640 17.350 ;
      RECT 11.395 9.070 11.605 11.060 ;
      RECT 14.215 8.700 14.425 11.060 ;
      RECT 16.015 9.490 16.225 11.060 ;
      RECT 12.160 6.910 12.370 8.620 ;
      RECT 12.160 8.620 12.880 8.880 ;
      RECT 14.470 6.090 14.680 8.480 ;
      RECT 12.415 9.070 12.625 11.880 ;
      RECT 14.725 8.700 14.935 11.880 ;
      RECT 16.935 6.910 17.145 11.880 ;
      RECT 15.760 6.090 15.970 9.050 ;
      RECT 15.760 9.050 16.480 9.310 ;
      RECT 13.075 10.770 13.285 11.900 ;
      RECT 13.075 11.900 13.795 12.160 ;
      RECT 17.275 3.430 17.535 4.770 ;
      RECT 11.275 11.590 11.485 12.500 ;
      RECT 11.275 12.500 11.995 12.760 ;
    LAYER Metal2 ;
      RECT 0.530 5.315 20.940 5.515 ;
      RECT 0.820 6.135 18.785 6.335 ;
      RECT 4.285 6.955 14.210 7.155 ;
      RECT 7.260 7.775 17.185 7.975 ;
      RECT 0.140 9.995 21.330 10.195 ;
      RECT 6.495 10.815 17.985 11.015 ;
      RECT 3.485 11.635 14.975 11.835 ;
      RECT 0.140 13.675 21.330 13.875 ;
      RECT 8.790 14.495 15.080 14.695 ;
      RECT 6.390 15.315 12.680 15.515 ;
      RECT 10.590 16.135 18.785 16.335 ;
      RECT 0.820 18.035 8.045 18.235 ;
      RECT 8.535 18.035 12.935 18.235 ;
      RECT 13.425 18.445 20.650 18.645 ;
      RECT 0.140 19.265 21.330 19.465 ;
      RECT 11.660 20.085 17.050 20.285 ;
      RECT 4.420 20.495 9.810 20.695 ;
      RECT 0.140 21.315 21.330 21.515 ;
      RECT 16.095 23.355 17.050 23.555 ;
      RECT 4.420 23.765 5.375 23.965 ;
      RECT 0.530 24.585 20.940 24.785 ;
      RECT 2.860 25.405 18.610 25.605 ;
      RECT 2.860 26.225 18.610 26.425 ;
      RECT 0.920 27.045 20.550 27.245 ;
      RECT 0.140 27.865 21.330 28.065 ;
      RECT 0.820 29.905 14.345 30.105 ;
      RECT 7.125 30.725 20.650 30.925 ;
      RECT 0.530 31.545 20.940 31.745 ;
      RECT 0.920 33.585 20.550 33.785 ;
      RECT 0.530 34.405 20.940 34.605 ;
  END
END dr_csl_saff

END LIBRARY
