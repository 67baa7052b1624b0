VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dr_csl_saff
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 24.390 BY 30.640 ;
  SYMMETRY X Y ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 14.385 0.820 14.585 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 22.165 0.820 22.365 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.570 22.985 24.390 23.185 ;
    END
  END DB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 9.065 0.820 9.265 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.570 9.065 24.390 9.265 ;
    END
  END QB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 24.390 0.330 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 30.100 24.390 30.640 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 12.030 9.840 12.240 12.380 ;
      RECT 15.105 12.900 15.315 15.450 ;
      RECT 4.125 13.520 4.335 15.470 ;
      RECT 5.115 15.160 5.355 15.450 ;
      RECT 7.695 13.520 7.905 15.730 ;
      RECT 8.205 15.160 8.415 15.730 ;
      RECT 12.285 12.640 12.495 15.730 ;
      RECT 16.365 15.160 16.575 15.730 ;
      RECT 16.875 13.520 17.085 15.730 ;
      RECT 18.915 15.160 19.125 15.470 ;
      RECT 19.935 13.500 20.145 15.470 ;
      RECT 10.245 14.340 10.455 15.900 ;
      RECT 14.325 14.340 14.535 15.900 ;
      RECT 2.950 9.020 3.160 18.320 ;
      RECT 21.620 9.020 21.830 18.320 ;
      RECT 11.640 13.520 11.850 18.730 ;
      RECT 12.030 15.920 12.240 18.730 ;
      RECT 12.930 13.520 13.140 18.730 ;
      RECT 0.960 0.330 1.170 19.700 ;
      RECT 23.610 0.330 23.820 19.700 ;
      RECT 0.000 0.000 24.390 0.330 ;
      RECT 1.740 6.090 1.950 24.870 ;
      RECT 22.830 5.270 23.040 24.870 ;
      RECT 0.180 5.270 0.390 27.730 ;
      RECT 0.000 30.100 24.390 30.640 ;
      RECT 18.915 15.470 19.635 15.730 ;
      RECT 13.815 15.900 15.045 16.160 ;
      RECT 12.675 28.230 12.885 30.100 ;
      RECT 14.035 28.230 14.245 30.100 ;
      RECT 15.395 28.230 15.605 30.100 ;
      RECT 16.755 28.230 16.965 30.100 ;
      RECT 18.115 28.230 18.325 30.100 ;
      RECT 19.475 28.230 19.685 30.100 ;
      RECT 20.835 28.230 21.045 30.100 ;
      RECT 19.935 15.470 20.655 15.730 ;
      RECT 24.000 19.260 24.210 30.100 ;
      RECT 14.070 16.340 14.280 17.090 ;
      RECT 15.090 16.340 15.300 17.090 ;
      RECT 16.620 15.920 16.830 17.090 ;
      RECT 18.150 15.470 18.615 15.730 ;
      RECT 18.150 15.730 18.360 17.090 ;
      RECT 18.660 15.920 18.870 17.090 ;
      RECT 14.580 16.340 14.790 18.730 ;
      RECT 19.170 15.920 19.380 18.730 ;
      RECT 19.680 15.920 19.890 17.090 ;
      RECT 16.110 15.920 16.320 21.520 ;
      RECT 16.620 20.080 16.830 21.520 ;
      RECT 17.130 15.920 17.340 21.520 ;
      RECT 18.150 20.080 18.360 21.520 ;
      RECT 18.660 18.440 18.870 21.520 ;
      RECT 19.170 20.080 19.380 21.520 ;
      RECT 19.680 17.620 19.890 21.520 ;
      RECT 20.190 20.080 20.400 21.520 ;
      RECT 13.730 18.730 13.940 21.620 ;
      RECT 13.560 16.340 13.770 18.440 ;
      RECT 13.560 18.440 13.940 18.730 ;
      RECT 14.410 19.260 14.620 21.620 ;
      RECT 15.090 17.620 15.300 21.620 ;
      RECT 21.210 18.030 21.420 21.620 ;
      RECT 21.720 19.260 21.930 21.620 ;
      RECT 16.365 21.700 16.575 23.230 ;
      RECT 16.875 21.700 17.085 23.230 ;
      RECT 18.405 21.700 19.125 21.960 ;
      RECT 18.405 21.960 18.615 23.230 ;
      RECT 19.425 21.700 20.145 21.960 ;
      RECT 19.425 21.960 19.635 23.230 ;
      RECT 14.070 21.840 14.960 22.100 ;
      RECT 14.070 22.100 14.280 24.050 ;
      RECT 20.700 15.920 20.910 17.090 ;
      RECT 21.465 21.840 21.675 24.870 ;
      RECT 21.210 15.730 21.420 17.090 ;
      RECT 20.955 15.470 21.420 15.730 ;
      RECT 14.135 25.400 14.345 26.890 ;
      RECT 14.815 24.580 15.025 26.890 ;
      RECT 15.495 25.400 15.705 26.890 ;
      RECT 16.175 24.580 16.385 26.890 ;
      RECT 16.855 25.400 17.065 26.890 ;
      RECT 17.535 24.580 17.745 26.890 ;
      RECT 18.215 25.400 18.425 26.890 ;
      RECT 18.895 24.580 19.105 26.890 ;
      RECT 19.575 25.400 19.785 26.890 ;
      RECT 12.675 23.760 12.885 26.940 ;
      RECT 13.355 25.400 13.565 26.940 ;
      RECT 12.540 15.920 12.750 17.910 ;
      RECT 13.015 27.160 13.225 27.750 ;
      RECT 16.415 27.330 16.725 27.750 ;
      RECT 14.475 27.070 19.445 27.330 ;
      RECT 13.015 27.750 20.705 28.010 ;
      RECT 12.285 20.080 12.495 29.770 ;
      RECT 13.355 28.230 13.565 29.770 ;
      RECT 14.715 28.230 14.925 29.770 ;
      RECT 16.075 28.230 16.285 29.770 ;
      RECT 17.435 28.230 17.645 29.770 ;
      RECT 18.795 28.230 19.005 29.770 ;
      RECT 20.155 28.230 20.365 29.770 ;
      RECT 20.190 15.920 20.400 17.910 ;
      RECT 9.175 28.230 9.385 30.100 ;
      RECT 10.535 28.230 10.745 30.100 ;
      RECT 11.895 28.230 12.105 30.100 ;
      RECT 5.145 15.470 5.865 15.730 ;
      RECT 9.735 15.900 10.965 16.160 ;
      RECT 5.145 15.450 5.355 15.470 ;
      RECT 4.125 15.470 4.845 15.730 ;
      RECT 0.570 19.260 0.780 30.100 ;
      RECT 3.735 28.230 3.945 30.100 ;
      RECT 5.095 28.230 5.305 30.100 ;
      RECT 6.455 28.230 6.665 30.100 ;
      RECT 7.815 28.230 8.025 30.100 ;
      RECT 4.890 17.620 5.100 21.520 ;
      RECT 5.400 20.080 5.610 21.520 ;
      RECT 5.910 18.440 6.120 21.520 ;
      RECT 6.420 20.080 6.630 21.520 ;
      RECT 9.820 21.840 10.710 22.100 ;
      RECT 9.820 22.100 10.030 24.050 ;
      RECT 7.440 15.920 7.650 21.520 ;
      RECT 7.950 20.080 8.160 21.520 ;
      RECT 3.105 21.840 3.315 24.870 ;
      RECT 8.460 15.920 8.670 21.520 ;
      RECT 11.010 16.340 11.220 17.910 ;
      RECT 4.995 25.400 5.205 26.890 ;
      RECT 5.675 24.580 5.885 26.890 ;
      RECT 6.355 25.400 6.565 26.890 ;
      RECT 7.035 24.580 7.245 26.890 ;
      RECT 7.715 25.400 7.925 26.890 ;
      RECT 8.395 24.580 8.605 26.890 ;
      RECT 9.075 25.400 9.285 26.890 ;
      RECT 9.755 24.580 9.965 26.890 ;
      RECT 10.435 25.400 10.645 26.890 ;
      RECT 3.360 15.470 3.825 15.730 ;
      RECT 3.360 15.730 3.570 17.090 ;
      RECT 3.870 15.920 4.080 17.090 ;
      RECT 4.890 15.920 5.100 17.090 ;
      RECT 5.910 15.920 6.120 17.090 ;
      RECT 5.400 15.920 5.610 18.730 ;
      RECT 6.420 15.730 6.630 17.090 ;
      RECT 6.165 15.470 6.630 15.730 ;
      RECT 7.950 15.920 8.160 17.090 ;
      RECT 2.850 19.260 3.060 21.620 ;
      RECT 3.360 18.030 3.570 21.620 ;
      RECT 11.215 25.400 11.425 26.940 ;
      RECT 11.895 23.760 12.105 26.940 ;
      RECT 9.480 17.620 9.690 21.620 ;
      RECT 10.160 19.260 10.370 21.620 ;
      RECT 10.840 18.440 11.050 21.620 ;
      RECT 7.375 27.330 7.685 27.750 ;
      RECT 5.335 27.070 10.305 27.330 ;
      RECT 4.075 27.750 11.765 28.010 ;
      RECT 11.555 27.160 11.765 27.750 ;
      RECT 9.480 16.340 9.690 17.090 ;
      RECT 4.415 28.230 4.625 29.770 ;
      RECT 5.775 28.230 5.985 29.770 ;
      RECT 7.135 28.230 7.345 29.770 ;
      RECT 8.495 28.230 8.705 29.770 ;
      RECT 9.855 28.230 10.065 29.770 ;
      RECT 11.215 28.230 11.425 29.770 ;
      RECT 10.500 16.340 10.710 17.090 ;
      RECT 4.380 15.920 4.590 17.910 ;
      RECT 9.990 16.340 10.200 17.910 ;
      RECT 4.380 20.080 4.590 21.520 ;
      RECT 4.635 21.700 5.355 21.960 ;
      RECT 4.635 21.960 4.845 23.230 ;
      RECT 5.655 21.700 6.375 21.960 ;
      RECT 5.655 21.960 5.865 23.230 ;
      RECT 7.695 21.700 7.905 23.230 ;
      RECT 8.205 21.700 8.415 23.230 ;
      RECT 5.115 13.500 5.325 15.160 ;
      RECT 4.605 13.240 6.345 13.500 ;
      RECT 5.370 1.270 5.630 1.530 ;
      RECT 5.395 0.330 5.605 1.270 ;
      RECT 5.370 9.840 5.580 13.020 ;
      RECT 5.880 10.660 6.090 13.020 ;
      RECT 6.390 9.840 6.600 13.020 ;
      RECT 7.425 12.640 11.205 12.900 ;
      RECT 8.955 12.900 9.165 13.810 ;
      RECT 5.395 4.770 5.605 5.560 ;
      RECT 5.370 4.510 5.630 4.770 ;
      RECT 8.685 5.270 8.895 6.840 ;
      RECT 9.975 7.710 11.205 7.970 ;
      RECT 10.485 5.270 10.695 7.710 ;
      RECT 9.720 8.150 9.930 8.900 ;
      RECT 10.740 8.150 10.950 8.900 ;
      RECT 8.940 7.040 9.150 9.310 ;
      RECT 8.430 7.040 8.640 10.130 ;
      RECT 10.230 8.150 10.440 10.950 ;
      RECT 11.250 8.150 11.460 10.950 ;
      RECT 7.170 11.480 7.380 12.380 ;
      RECT 7.680 10.660 7.890 12.380 ;
      RECT 8.190 11.480 8.400 12.380 ;
      RECT 8.700 10.660 8.910 12.380 ;
      RECT 9.210 11.480 9.420 12.380 ;
      RECT 9.720 10.660 9.930 12.380 ;
      RECT 10.230 11.480 10.440 12.380 ;
      RECT 10.740 10.660 10.950 12.380 ;
      RECT 11.250 11.480 11.460 12.380 ;
      RECT 5.370 2.350 5.630 3.690 ;
      RECT 4.350 9.840 4.560 13.020 ;
      RECT 4.860 10.660 5.070 13.020 ;
      RECT 18.435 13.240 20.175 13.500 ;
      RECT 13.575 12.640 17.355 12.900 ;
      RECT 18.945 13.500 19.155 13.810 ;
      RECT 19.200 9.840 19.410 13.020 ;
      RECT 19.710 10.660 19.920 13.020 ;
      RECT 20.220 9.840 20.430 13.020 ;
      RECT 16.140 7.040 16.350 10.130 ;
      RECT 17.930 3.430 18.190 4.770 ;
      RECT 15.885 5.270 16.095 6.840 ;
      RECT 13.320 8.150 13.530 10.950 ;
      RECT 14.340 8.150 14.550 10.950 ;
      RECT 12.540 8.610 12.750 12.380 ;
      RECT 13.320 11.480 13.530 12.380 ;
      RECT 13.830 10.660 14.040 12.380 ;
      RECT 14.340 11.480 14.550 12.380 ;
      RECT 14.850 10.660 15.060 12.380 ;
      RECT 15.360 11.480 15.570 12.380 ;
      RECT 15.870 10.660 16.080 12.380 ;
      RECT 16.380 11.480 16.590 12.380 ;
      RECT 16.890 10.660 17.100 12.380 ;
      RECT 17.400 11.480 17.610 12.380 ;
      RECT 13.830 8.150 14.040 8.900 ;
      RECT 14.850 8.150 15.060 8.900 ;
      RECT 17.930 1.270 18.190 2.610 ;
      RECT 15.630 7.040 15.840 9.310 ;
      RECT 13.575 7.710 14.805 7.970 ;
      RECT 14.085 5.270 14.295 7.710 ;
      RECT 18.180 9.840 18.390 13.020 ;
      RECT 18.690 10.660 18.900 13.020 ;
    LAYER Metal2 ;
      RECT 0.140 5.315 5.645 5.515 ;
      RECT 10.445 5.315 23.080 5.515 ;
      RECT 1.700 6.135 14.335 6.335 ;
      RECT 9.680 8.655 15.100 8.855 ;
      RECT 0.820 9.065 9.190 9.265 ;
      RECT 15.590 9.065 23.570 9.265 ;
      RECT 0.920 9.885 23.860 10.085 ;
      RECT 1.700 10.705 11.500 10.905 ;
      RECT 13.280 10.705 23.080 10.905 ;
      RECT 7.130 11.525 11.500 11.725 ;
      RECT 13.280 11.525 17.650 11.725 ;
      RECT 4.085 13.565 20.185 13.765 ;
      RECT 0.820 14.385 14.575 14.585 ;
      RECT 4.595 15.205 20.695 15.405 ;
      RECT 0.920 16.845 23.860 17.045 ;
      RECT 4.340 17.665 20.440 17.865 ;
      RECT 2.900 18.075 3.620 18.275 ;
      RECT 21.160 18.075 21.880 18.275 ;
      RECT 4.340 18.485 20.440 18.685 ;
      RECT 0.530 19.305 24.250 19.505 ;
      RECT 4.340 20.125 20.440 20.325 ;
      RECT 0.820 22.165 20.185 22.365 ;
      RECT 4.595 22.985 23.570 23.185 ;
      RECT 0.140 23.805 14.320 24.005 ;
      RECT 1.700 24.625 10.005 24.825 ;
      RECT 14.775 24.625 23.080 24.825 ;
      RECT 0.530 25.445 24.250 25.645 ;
      RECT 0.140 27.485 16.765 27.685 ;
      RECT 4.375 29.525 20.405 29.725 ;
  END
END dr_csl_saff

END LIBRARY
