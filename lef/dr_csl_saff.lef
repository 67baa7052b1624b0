VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dr_csl_saff
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 24.780 BY 29.820 ;
  SYMMETRY X Y ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 13.565 0.820 13.765 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 21.345 0.820 21.545 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.960 22.165 24.780 22.365 ;
    END
  END DB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 8.655 0.820 8.855 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.960 8.655 24.780 8.855 ;
    END
  END QB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 24.780 0.330 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 29.280 24.780 29.820 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 12.285 11.820 12.495 14.910 ;
      RECT 10.245 13.520 10.455 15.080 ;
      RECT 14.325 13.520 14.535 15.080 ;
      RECT 2.950 8.610 3.160 17.500 ;
      RECT 21.620 8.610 21.830 17.500 ;
      RECT 11.620 12.700 11.830 17.910 ;
      RECT 12.950 12.700 13.160 17.910 ;
      RECT 0.960 0.330 1.170 18.880 ;
      RECT 23.610 0.330 23.820 18.880 ;
      RECT 0.000 0.000 24.780 0.330 ;
      RECT 1.740 6.090 1.950 24.050 ;
      RECT 22.830 5.270 23.040 24.050 ;
      RECT 0.180 5.270 0.390 26.910 ;
      RECT 12.285 19.260 12.495 28.950 ;
      RECT 0.000 29.280 24.780 29.820 ;
      RECT 13.815 15.080 15.045 15.340 ;
      RECT 18.150 14.910 18.360 16.270 ;
      RECT 12.675 27.410 12.885 29.280 ;
      RECT 14.035 27.410 14.245 29.280 ;
      RECT 15.395 27.410 15.605 29.280 ;
      RECT 16.755 27.410 16.965 29.280 ;
      RECT 18.115 27.410 18.325 29.280 ;
      RECT 19.475 27.410 19.685 29.280 ;
      RECT 20.835 27.410 21.045 29.280 ;
      RECT 21.210 14.910 21.420 16.270 ;
      RECT 24.000 18.440 24.210 29.280 ;
      RECT 18.660 15.100 18.870 16.270 ;
      RECT 19.680 15.100 19.890 16.270 ;
      RECT 14.580 15.520 14.790 17.910 ;
      RECT 19.170 15.100 19.380 17.910 ;
      RECT 20.700 15.100 20.910 16.270 ;
      RECT 16.110 15.100 16.320 20.700 ;
      RECT 16.620 19.260 16.830 20.700 ;
      RECT 17.130 15.100 17.340 20.700 ;
      RECT 18.150 19.260 18.360 20.700 ;
      RECT 18.660 17.620 18.870 20.700 ;
      RECT 19.170 19.260 19.380 20.700 ;
      RECT 19.680 16.800 19.890 20.700 ;
      RECT 20.190 19.260 20.400 20.700 ;
      RECT 13.730 17.910 13.940 20.800 ;
      RECT 13.560 15.520 13.770 17.620 ;
      RECT 13.560 17.620 13.940 17.910 ;
      RECT 14.410 18.440 14.620 20.800 ;
      RECT 15.090 16.800 15.300 20.800 ;
      RECT 21.210 17.210 21.420 20.800 ;
      RECT 21.720 18.440 21.930 20.800 ;
      RECT 16.365 20.880 16.575 22.410 ;
      RECT 16.875 20.880 17.085 22.410 ;
      RECT 18.660 21.140 18.870 22.410 ;
      RECT 18.405 20.880 19.125 21.140 ;
      RECT 19.680 21.140 19.890 22.410 ;
      RECT 19.425 20.880 20.145 21.140 ;
      RECT 14.410 21.280 14.620 23.230 ;
      RECT 14.070 21.020 14.960 21.280 ;
      RECT 15.090 15.520 15.300 16.270 ;
      RECT 21.465 21.020 21.675 24.050 ;
      RECT 12.540 15.100 12.750 17.090 ;
      RECT 14.135 24.580 14.345 26.070 ;
      RECT 14.815 23.760 15.025 26.070 ;
      RECT 15.495 24.580 15.705 26.070 ;
      RECT 16.175 23.760 16.385 26.070 ;
      RECT 16.855 24.580 17.065 26.070 ;
      RECT 17.535 23.760 17.745 26.070 ;
      RECT 18.215 24.580 18.425 26.070 ;
      RECT 18.895 23.760 19.105 26.070 ;
      RECT 19.575 24.580 19.785 26.070 ;
      RECT 12.675 22.940 12.885 26.120 ;
      RECT 13.355 24.580 13.565 26.120 ;
      RECT 20.190 15.100 20.400 17.090 ;
      RECT 13.015 26.340 13.225 26.930 ;
      RECT 13.015 26.930 20.705 27.190 ;
      RECT 16.625 26.910 17.095 26.930 ;
      RECT 16.755 26.620 17.065 26.910 ;
      RECT 16.725 26.510 17.195 26.620 ;
      RECT 14.475 26.250 19.445 26.510 ;
      RECT 16.620 15.100 16.830 16.270 ;
      RECT 13.355 27.410 13.565 28.950 ;
      RECT 14.715 27.410 14.925 28.950 ;
      RECT 16.075 27.410 16.285 28.950 ;
      RECT 17.435 27.410 17.645 28.950 ;
      RECT 18.795 27.410 19.005 28.950 ;
      RECT 20.155 27.410 20.365 28.950 ;
      RECT 14.070 15.520 14.280 16.270 ;
      RECT 3.360 14.910 3.570 16.270 ;
      RECT 6.420 14.910 6.630 16.270 ;
      RECT 9.735 15.080 10.965 15.340 ;
      RECT 0.570 18.440 0.780 29.280 ;
      RECT 3.735 27.410 3.945 29.280 ;
      RECT 5.095 27.410 5.305 29.280 ;
      RECT 6.455 27.410 6.665 29.280 ;
      RECT 7.815 27.410 8.025 29.280 ;
      RECT 9.175 27.410 9.385 29.280 ;
      RECT 10.535 27.410 10.745 29.280 ;
      RECT 11.895 27.410 12.105 29.280 ;
      RECT 5.910 17.620 6.120 20.700 ;
      RECT 6.420 19.260 6.630 20.700 ;
      RECT 7.440 15.100 7.650 20.700 ;
      RECT 10.160 21.280 10.370 23.230 ;
      RECT 9.820 21.020 10.710 21.280 ;
      RECT 7.950 19.260 8.160 20.700 ;
      RECT 8.460 15.100 8.670 20.700 ;
      RECT 3.105 21.020 3.315 24.050 ;
      RECT 3.870 15.100 4.080 16.270 ;
      RECT 7.950 15.100 8.160 16.270 ;
      RECT 4.995 24.580 5.205 26.070 ;
      RECT 5.675 23.760 5.885 26.070 ;
      RECT 6.355 24.580 6.565 26.070 ;
      RECT 7.035 23.760 7.245 26.070 ;
      RECT 7.715 24.580 7.925 26.070 ;
      RECT 8.395 23.760 8.605 26.070 ;
      RECT 9.075 24.580 9.285 26.070 ;
      RECT 9.755 23.760 9.965 26.070 ;
      RECT 10.435 24.580 10.645 26.070 ;
      RECT 9.480 15.520 9.690 16.270 ;
      RECT 10.500 15.520 10.710 16.270 ;
      RECT 5.400 15.100 5.610 17.910 ;
      RECT 4.890 15.100 5.100 16.270 ;
      RECT 12.030 15.100 12.240 17.910 ;
      RECT 5.910 15.100 6.120 16.270 ;
      RECT 2.850 18.440 3.060 20.800 ;
      RECT 3.360 17.210 3.570 20.800 ;
      RECT 9.480 16.800 9.690 20.800 ;
      RECT 11.215 24.580 11.425 26.120 ;
      RECT 11.895 22.940 12.105 26.120 ;
      RECT 10.160 18.440 10.370 20.800 ;
      RECT 10.840 17.620 11.050 20.800 ;
      RECT 4.380 15.100 4.590 17.090 ;
      RECT 7.715 26.620 8.025 26.910 ;
      RECT 7.685 26.910 8.155 26.930 ;
      RECT 7.585 26.510 8.055 26.620 ;
      RECT 5.335 26.250 10.305 26.510 ;
      RECT 4.075 26.930 11.765 27.190 ;
      RECT 11.555 26.340 11.765 26.930 ;
      RECT 9.990 15.520 10.200 17.090 ;
      RECT 4.415 27.410 4.625 28.950 ;
      RECT 5.775 27.410 5.985 28.950 ;
      RECT 7.135 27.410 7.345 28.950 ;
      RECT 8.495 27.410 8.705 28.950 ;
      RECT 9.855 27.410 10.065 28.950 ;
      RECT 11.215 27.410 11.425 28.950 ;
      RECT 11.010 15.520 11.220 17.090 ;
      RECT 4.380 19.260 4.590 20.700 ;
      RECT 4.890 16.800 5.100 20.700 ;
      RECT 4.890 21.140 5.100 22.410 ;
      RECT 4.635 20.880 5.355 21.140 ;
      RECT 5.910 21.140 6.120 22.410 ;
      RECT 5.655 20.880 6.375 21.140 ;
      RECT 7.695 20.880 7.905 22.410 ;
      RECT 8.205 20.880 8.415 22.410 ;
      RECT 5.400 19.260 5.610 20.700 ;
      RECT 6.165 14.650 6.630 14.910 ;
      RECT 5.370 1.270 5.630 1.530 ;
      RECT 5.395 0.330 5.605 1.270 ;
      RECT 3.360 14.650 3.825 14.910 ;
      RECT 4.125 14.650 4.845 14.910 ;
      RECT 4.380 12.700 4.590 14.650 ;
      RECT 5.145 14.650 5.865 14.910 ;
      RECT 5.400 14.340 5.610 14.650 ;
      RECT 7.695 12.700 7.905 14.910 ;
      RECT 8.205 14.340 8.415 14.910 ;
      RECT 5.370 2.350 5.630 3.690 ;
      RECT 5.395 4.770 5.605 5.560 ;
      RECT 5.370 4.510 5.630 4.770 ;
      RECT 8.685 5.270 8.895 6.840 ;
      RECT 9.975 7.710 11.205 7.970 ;
      RECT 10.485 5.270 10.695 7.710 ;
      RECT 8.940 7.040 9.150 8.900 ;
      RECT 9.720 8.150 9.930 9.310 ;
      RECT 10.740 8.150 10.950 9.310 ;
      RECT 11.250 8.150 11.460 10.130 ;
      RECT 3.460 9.020 3.670 11.560 ;
      RECT 3.970 9.840 4.180 11.560 ;
      RECT 4.480 9.020 4.690 11.560 ;
      RECT 4.990 9.840 5.200 11.560 ;
      RECT 5.500 9.020 5.710 11.560 ;
      RECT 6.010 9.840 6.220 11.560 ;
      RECT 6.520 9.020 6.730 11.560 ;
      RECT 7.030 9.840 7.240 11.560 ;
      RECT 7.540 9.020 7.750 11.560 ;
      RECT 12.030 10.660 12.240 11.560 ;
      RECT 8.440 10.950 8.650 12.200 ;
      RECT 8.430 7.040 8.640 10.660 ;
      RECT 8.430 10.660 8.650 10.950 ;
      RECT 8.950 9.840 9.160 12.200 ;
      RECT 9.460 10.660 9.670 12.200 ;
      RECT 9.970 9.840 10.440 10.130 ;
      RECT 9.970 10.130 10.180 12.200 ;
      RECT 10.230 8.150 10.440 9.840 ;
      RECT 10.480 10.660 10.690 12.200 ;
      RECT 5.500 12.080 5.710 12.990 ;
      RECT 3.715 11.820 7.495 12.080 ;
      RECT 9.460 12.680 9.670 14.630 ;
      RECT 8.695 12.420 10.435 12.680 ;
      RECT 18.150 14.650 18.615 14.910 ;
      RECT 20.955 14.650 21.420 14.910 ;
      RECT 19.935 14.650 20.655 14.910 ;
      RECT 20.190 12.700 20.400 14.650 ;
      RECT 18.560 9.840 18.770 11.560 ;
      RECT 19.070 9.020 19.280 11.560 ;
      RECT 19.580 9.840 19.790 11.560 ;
      RECT 20.090 9.020 20.300 11.560 ;
      RECT 20.600 9.840 20.810 11.560 ;
      RECT 21.110 9.020 21.320 11.560 ;
      RECT 15.885 5.270 16.095 6.840 ;
      RECT 17.930 1.270 18.190 2.610 ;
      RECT 13.830 8.150 14.040 9.310 ;
      RECT 14.850 8.150 15.060 9.310 ;
      RECT 13.575 7.710 14.805 7.970 ;
      RECT 14.085 5.270 14.295 7.710 ;
      RECT 14.090 10.660 14.300 12.200 ;
      RECT 14.600 10.130 14.810 12.200 ;
      RECT 14.340 8.150 14.550 9.840 ;
      RECT 14.340 9.840 14.810 10.130 ;
      RECT 15.110 10.660 15.320 12.200 ;
      RECT 15.620 9.840 15.830 12.200 ;
      RECT 16.130 10.660 16.350 10.950 ;
      RECT 16.130 10.950 16.340 12.200 ;
      RECT 16.140 7.040 16.350 10.660 ;
      RECT 13.320 8.150 13.530 10.130 ;
      RECT 15.110 12.680 15.320 12.990 ;
      RECT 14.345 12.420 16.085 12.680 ;
      RECT 17.930 3.430 18.190 4.770 ;
      RECT 15.630 7.040 15.840 8.900 ;
      RECT 12.540 9.020 12.750 11.560 ;
      RECT 17.030 9.020 17.240 11.560 ;
      RECT 17.540 9.840 17.750 11.560 ;
      RECT 18.050 9.020 18.260 11.560 ;
      RECT 16.365 14.340 16.575 14.910 ;
      RECT 16.875 12.700 17.085 14.910 ;
      RECT 19.070 12.080 19.280 14.340 ;
      RECT 19.070 14.340 19.380 14.630 ;
      RECT 18.915 14.650 19.635 14.910 ;
      RECT 19.070 14.630 19.425 14.650 ;
      RECT 17.285 11.820 21.065 12.080 ;
    LAYER Metal2 ;
      RECT 0.140 5.315 5.645 5.515 ;
      RECT 10.445 5.315 23.080 5.515 ;
      RECT 1.700 6.135 14.335 6.335 ;
      RECT 0.820 8.655 9.190 8.855 ;
      RECT 15.590 8.655 23.960 8.855 ;
      RECT 3.420 9.065 7.790 9.265 ;
      RECT 9.680 9.065 15.100 9.265 ;
      RECT 16.990 9.065 21.360 9.265 ;
      RECT 1.700 9.885 11.500 10.085 ;
      RECT 13.280 9.885 23.080 10.085 ;
      RECT 0.920 10.705 23.860 10.905 ;
      RECT 4.340 12.745 20.440 12.945 ;
      RECT 0.820 13.565 14.575 13.765 ;
      RECT 4.340 14.385 20.440 14.585 ;
      RECT 0.920 16.025 23.860 16.225 ;
      RECT 4.340 16.845 20.440 17.045 ;
      RECT 2.900 17.255 3.620 17.455 ;
      RECT 21.160 17.255 21.880 17.455 ;
      RECT 4.340 17.665 20.440 17.865 ;
      RECT 0.530 18.485 24.250 18.685 ;
      RECT 4.340 19.305 20.440 19.505 ;
      RECT 0.820 21.345 19.930 21.545 ;
      RECT 4.850 22.165 23.960 22.365 ;
      RECT 0.140 22.985 14.660 23.185 ;
      RECT 1.700 23.805 10.005 24.005 ;
      RECT 14.775 23.805 23.080 24.005 ;
      RECT 0.530 24.625 24.250 24.825 ;
      RECT 0.140 26.665 17.105 26.865 ;
      RECT 4.375 28.705 20.405 28.905 ;
  END
END dr_csl_saff

END LIBRARY
