VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO twg_rdff_1
  CLASS CORE ;
  FOREIGN twg_rdff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 15.840 BY 7.560 ;
  SYMMETRY Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.109200 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.180 4.850 5.660 5.150 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.241800 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.330 5.620 7.880 6.080 ;
    END
  END CLK
  PIN SAVE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.804000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.760 1.000 15.100 2.100 ;
    END
  END SAVE
  PIN RESTORE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.835800 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.980 2.560 7.610 2.720 ;
    END
  END RESTORE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.632400 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.420 6.340 0.680 7.040 ;
        RECT 0.470 5.360 0.630 6.340 ;
        RECT 0.420 4.280 0.680 5.360 ;
    END
  END Q
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.930 4.000 1.190 5.360 ;
        RECT 3.060 4.000 3.320 4.740 ;
        RECT 5.920 4.000 6.180 5.360 ;
        RECT 7.450 4.000 7.710 5.360 ;
        RECT 0.000 3.560 15.840 4.000 ;
        RECT 0.420 2.480 0.680 3.560 ;
        RECT 1.440 2.480 1.700 3.560 ;
        RECT 4.725 2.900 4.985 3.560 ;
    END
  END VDDV
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 10.730 6.415 10.990 6.470 ;
        RECT 10.710 6.195 11.010 6.415 ;
        RECT 10.730 6.140 10.990 6.195 ;
        RECT 10.580 4.810 11.140 4.820 ;
        RECT 10.580 4.805 12.260 4.810 ;
        RECT 10.580 4.560 12.740 4.805 ;
        RECT 11.060 4.550 12.740 4.560 ;
        RECT 12.180 4.545 12.740 4.550 ;
        RECT 10.580 1.030 11.140 1.290 ;
      LAYER Metal2 ;
        RECT 10.730 6.415 10.990 6.550 ;
        RECT 10.710 6.195 11.010 6.415 ;
        RECT 10.730 4.800 10.990 6.195 ;
        RECT 10.710 4.580 11.010 4.800 ;
        RECT 10.730 3.110 10.990 4.580 ;
        RECT 13.310 3.110 13.570 7.560 ;
        RECT 10.730 2.890 13.570 3.110 ;
        RECT 10.730 1.270 10.990 2.890 ;
        RECT 10.710 1.050 11.010 1.270 ;
        RECT 10.730 0.920 10.990 1.050 ;
        RECT 13.310 0.000 13.570 2.890 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.420 0.220 0.680 1.035 ;
        RECT 1.440 0.220 1.700 1.035 ;
        RECT 4.725 0.220 4.985 0.900 ;
        RECT 8.980 0.220 9.300 1.000 ;
        RECT 0.000 -0.220 15.840 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 15.840 7.780 ;
        RECT 0.930 6.340 1.190 7.340 ;
        RECT 3.060 6.650 3.320 7.340 ;
        RECT 5.920 6.340 6.180 7.340 ;
        RECT 7.450 6.340 7.710 7.340 ;
        RECT 8.150 4.805 8.350 7.340 ;
        RECT 15.400 4.805 15.600 7.340 ;
        RECT 8.120 4.545 9.300 4.805 ;
        RECT 14.020 4.545 15.630 4.805 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.470 6.910 1.730 7.040 ;
        RECT 2.010 6.910 2.270 7.040 ;
        RECT 2.520 6.910 2.780 7.040 ;
        RECT 4.490 6.960 4.750 7.040 ;
        RECT 1.450 6.690 1.750 6.910 ;
        RECT 1.990 6.690 2.290 6.910 ;
        RECT 2.500 6.690 2.800 6.910 ;
        RECT 4.470 6.740 4.770 6.960 ;
        RECT 6.430 6.800 6.690 7.040 ;
        RECT 1.470 6.400 1.730 6.690 ;
        RECT 2.010 6.525 2.270 6.690 ;
        RECT 2.520 6.525 2.780 6.690 ;
        RECT 4.490 6.660 4.750 6.740 ;
        RECT 6.410 6.580 6.710 6.800 ;
        RECT 6.430 6.340 6.690 6.580 ;
        RECT 6.940 6.340 7.200 7.040 ;
        RECT 3.150 6.140 3.450 6.170 ;
        RECT 6.480 6.140 6.640 6.340 ;
        RECT 0.810 5.680 1.090 6.020 ;
        RECT 1.820 5.980 6.640 6.140 ;
        RECT 3.150 5.950 3.450 5.980 ;
        RECT 3.970 5.760 4.270 5.790 ;
        RECT 6.990 5.760 7.150 6.340 ;
        RECT 1.360 5.540 2.070 5.700 ;
        RECT 2.320 5.600 7.150 5.760 ;
        RECT 10.580 5.665 11.140 5.685 ;
        RECT 3.970 5.570 4.270 5.600 ;
        RECT 1.910 5.420 2.070 5.540 ;
        RECT 1.910 5.380 3.860 5.420 ;
        RECT 1.910 5.260 4.700 5.380 ;
        RECT 6.990 5.360 7.150 5.600 ;
        RECT 8.980 5.425 11.140 5.665 ;
        RECT 11.530 5.635 12.260 5.680 ;
        RECT 11.530 5.470 14.340 5.635 ;
        RECT 8.980 5.405 10.580 5.425 ;
        RECT 1.470 4.710 1.730 5.240 ;
        RECT 3.700 5.220 4.700 5.260 ;
        RECT 2.570 4.990 3.570 5.080 ;
        RECT 2.010 4.710 2.270 4.990 ;
        RECT 2.520 4.920 3.570 4.990 ;
        RECT 1.450 4.490 1.750 4.710 ;
        RECT 1.990 4.490 2.290 4.710 ;
        RECT 2.520 4.560 2.780 4.920 ;
        RECT 4.540 4.660 4.700 5.220 ;
        RECT 6.430 4.930 6.690 5.360 ;
        RECT 6.410 4.710 6.710 4.930 ;
        RECT 4.490 4.580 4.750 4.660 ;
        RECT 1.470 4.280 1.730 4.490 ;
        RECT 2.010 4.280 2.270 4.490 ;
        RECT 2.500 4.340 2.800 4.560 ;
        RECT 4.470 4.360 4.770 4.580 ;
        RECT 2.520 4.280 2.780 4.340 ;
        RECT 4.490 4.280 4.750 4.360 ;
        RECT 6.430 4.280 6.690 4.710 ;
        RECT 6.940 4.280 7.200 5.360 ;
        RECT 10.160 4.340 10.360 5.405 ;
        RECT 12.180 5.375 14.340 5.470 ;
        RECT 13.550 4.340 13.750 5.375 ;
        RECT 10.130 4.180 10.390 4.340 ;
        RECT 13.550 4.180 13.830 4.340 ;
        RECT 0.930 2.990 1.190 3.280 ;
        RECT 2.010 3.200 2.270 3.280 ;
        RECT 5.235 3.200 5.495 3.280 ;
        RECT 0.910 2.770 1.210 2.990 ;
        RECT 1.990 2.980 2.290 3.200 ;
        RECT 5.215 2.980 5.515 3.200 ;
        RECT 9.810 3.180 11.560 3.340 ;
        RECT 2.010 2.900 2.270 2.980 ;
        RECT 5.235 2.900 5.495 2.980 ;
        RECT 8.740 2.965 11.140 2.995 ;
        RECT 0.930 2.480 1.190 2.770 ;
        RECT 7.800 2.765 11.140 2.965 ;
        RECT 11.360 2.970 11.560 3.180 ;
        RECT 12.180 2.970 14.340 3.000 ;
        RECT 11.360 2.770 14.340 2.970 ;
        RECT 3.090 2.530 3.510 2.750 ;
        RECT 1.990 2.300 2.290 2.330 ;
        RECT 7.820 2.300 7.980 2.765 ;
        RECT 8.740 2.735 11.140 2.765 ;
        RECT 12.180 2.740 14.340 2.770 ;
        RECT 1.185 2.140 7.980 2.300 ;
        RECT 8.220 2.360 12.030 2.520 ;
        RECT 1.990 2.110 2.290 2.140 ;
        RECT 0.910 1.590 1.210 1.620 ;
        RECT 8.220 1.590 8.380 2.360 ;
        RECT 11.870 2.155 12.030 2.360 ;
        RECT 8.980 1.860 11.590 2.120 ;
        RECT 11.820 1.895 14.340 2.155 ;
        RECT 0.910 1.430 8.380 1.590 ;
        RECT 0.910 1.400 1.210 1.430 ;
        RECT 11.360 1.260 11.560 1.860 ;
        RECT 0.930 0.890 1.190 1.035 ;
        RECT 3.970 0.950 4.270 1.250 ;
        RECT 11.360 1.240 13.480 1.260 ;
        RECT 4.470 1.080 5.445 1.240 ;
        RECT 5.285 0.900 5.445 1.080 ;
        RECT 11.360 1.080 13.510 1.240 ;
        RECT 11.360 1.060 13.480 1.080 ;
        RECT 0.910 0.670 1.210 0.890 ;
        RECT 2.010 0.820 2.270 0.900 ;
        RECT 5.235 0.820 5.495 0.900 ;
        RECT 0.930 0.520 1.190 0.670 ;
        RECT 1.990 0.600 2.290 0.820 ;
        RECT 5.215 0.600 5.515 0.820 ;
        RECT 2.010 0.520 2.270 0.600 ;
        RECT 5.235 0.520 5.495 0.600 ;
      LAYER Metal2 ;
        RECT 1.500 7.150 2.750 7.350 ;
        RECT 1.500 6.910 1.700 7.150 ;
        RECT 2.550 6.910 2.750 7.150 ;
        RECT 1.450 6.690 1.750 6.910 ;
        RECT 1.990 6.690 2.290 6.910 ;
        RECT 2.500 6.690 2.800 6.910 ;
        RECT 4.470 6.740 4.770 6.960 ;
        RECT 0.850 3.880 1.050 6.000 ;
        RECT 1.500 4.710 1.700 6.690 ;
        RECT 2.040 4.710 2.240 6.690 ;
        RECT 1.450 4.490 1.750 4.710 ;
        RECT 1.990 4.490 2.290 4.710 ;
        RECT 2.550 4.560 2.750 6.690 ;
        RECT 3.150 5.950 3.450 6.170 ;
        RECT 0.850 3.680 1.160 3.880 ;
        RECT 0.960 2.990 1.160 3.680 ;
        RECT 2.040 3.200 2.240 4.490 ;
        RECT 2.500 4.340 2.800 4.560 ;
        RECT 0.910 2.770 1.210 2.990 ;
        RECT 1.990 2.980 2.290 3.200 ;
        RECT 0.960 1.620 1.160 2.770 ;
        RECT 2.040 2.330 2.240 2.980 ;
        RECT 3.200 2.750 3.400 5.950 ;
        RECT 3.970 5.570 4.270 5.790 ;
        RECT 3.150 2.530 3.450 2.750 ;
        RECT 1.990 2.110 2.290 2.330 ;
        RECT 0.910 1.400 1.210 1.620 ;
        RECT 0.960 0.890 1.160 1.400 ;
        RECT 0.910 0.670 1.210 0.890 ;
        RECT 2.040 0.820 2.240 2.110 ;
        RECT 4.020 1.250 4.220 5.570 ;
        RECT 4.520 4.580 4.720 6.740 ;
        RECT 6.410 6.580 6.710 6.800 ;
        RECT 6.460 4.930 6.660 6.580 ;
        RECT 6.410 4.710 6.710 4.930 ;
        RECT 4.470 4.360 4.770 4.580 ;
        RECT 5.215 2.980 5.515 3.200 ;
        RECT 3.970 1.030 4.270 1.250 ;
        RECT 5.265 0.820 5.465 2.980 ;
        RECT 1.990 0.600 2.290 0.820 ;
        RECT 5.215 0.600 5.515 0.820 ;
  END
END twg_rdff_1
END LIBRARY
