VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO twg_rdff_1
  CLASS CORE ;
  FOREIGN twg_rdff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 16.320 BY 7.560 ;
  SYMMETRY Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.109200 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.720 4.850 6.080 5.150 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.241800 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.750 5.620 8.300 6.080 ;
    END
  END CLK
  PIN SAVE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.804000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 15.160 1.000 15.500 2.100 ;
    END
  END SAVE
  PIN RESTORE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.835800 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.410 2.320 8.030 2.480 ;
    END
  END RESTORE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.632400 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.930 4.280 1.190 7.040 ;
    END
  END Q
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.420 4.000 0.680 5.360 ;
        RECT 2.490 4.000 2.750 4.740 ;
        RECT 3.510 4.000 3.770 4.660 ;
        RECT 6.340 4.000 6.600 5.360 ;
        RECT 7.870 4.000 8.130 5.360 ;
        RECT 0.000 3.560 16.320 4.000 ;
        RECT 0.930 2.200 1.190 3.560 ;
        RECT 4.155 2.900 4.415 3.560 ;
    END
  END VDDV
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 11.130 6.415 11.390 6.470 ;
        RECT 11.110 6.195 11.410 6.415 ;
        RECT 11.130 6.140 11.390 6.195 ;
        RECT 10.980 4.810 11.540 4.820 ;
        RECT 10.980 4.805 12.660 4.810 ;
        RECT 10.980 4.560 13.140 4.805 ;
        RECT 11.460 4.550 13.140 4.560 ;
        RECT 12.580 4.545 13.140 4.550 ;
        RECT 10.980 1.030 11.540 1.290 ;
      LAYER Metal2 ;
        RECT 11.130 6.415 11.390 6.550 ;
        RECT 11.110 6.195 11.410 6.415 ;
        RECT 11.130 4.800 11.390 6.195 ;
        RECT 11.110 4.580 11.410 4.800 ;
        RECT 11.130 3.110 11.390 4.580 ;
        RECT 13.790 3.110 14.050 7.560 ;
        RECT 11.130 2.890 14.050 3.110 ;
        RECT 11.130 1.270 11.390 2.890 ;
        RECT 11.110 1.050 11.410 1.270 ;
        RECT 11.130 0.920 11.390 1.050 ;
        RECT 13.790 0.000 14.050 2.890 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.930 0.220 1.190 1.220 ;
        RECT 4.155 0.220 4.415 0.900 ;
        RECT 9.380 0.220 9.700 1.000 ;
        RECT 0.000 -0.220 16.320 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 16.320 7.780 ;
        RECT 0.420 6.340 0.680 7.340 ;
        RECT 2.490 6.710 2.750 7.340 ;
        RECT 3.510 6.660 3.770 7.340 ;
        RECT 6.340 6.340 6.600 7.340 ;
        RECT 7.870 6.340 8.130 7.340 ;
        RECT 8.550 4.805 8.750 7.340 ;
        RECT 15.800 4.805 16.000 7.340 ;
        RECT 8.520 4.545 9.700 4.805 ;
        RECT 14.420 4.545 16.030 4.805 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.440 6.800 1.700 7.040 ;
        RECT 1.420 6.580 1.720 6.800 ;
        RECT 1.440 6.340 1.700 6.580 ;
        RECT 1.950 6.520 2.210 7.040 ;
        RECT 3.000 6.985 3.260 7.040 ;
        RECT 2.980 6.765 3.280 6.985 ;
        RECT 4.910 6.960 5.170 7.040 ;
        RECT 3.000 6.710 3.260 6.765 ;
        RECT 4.890 6.740 5.190 6.960 ;
        RECT 6.850 6.800 7.110 7.040 ;
        RECT 3.050 6.520 3.210 6.710 ;
        RECT 4.910 6.660 5.170 6.740 ;
        RECT 6.830 6.580 7.130 6.800 ;
        RECT 1.950 6.360 3.210 6.520 ;
        RECT 1.950 6.340 2.210 6.360 ;
        RECT 6.850 6.340 7.110 6.580 ;
        RECT 7.360 6.340 7.620 7.040 ;
        RECT 3.450 6.140 3.750 6.170 ;
        RECT 6.900 6.140 7.060 6.340 ;
        RECT 0.400 5.700 0.700 6.110 ;
        RECT 1.695 5.980 7.060 6.140 ;
        RECT 3.450 5.950 3.750 5.980 ;
        RECT 2.300 5.760 2.600 5.790 ;
        RECT 7.410 5.760 7.570 6.340 ;
        RECT 1.695 5.600 7.570 5.760 ;
        RECT 10.980 5.665 11.540 5.685 ;
        RECT 1.695 5.440 1.955 5.600 ;
        RECT 2.300 5.570 2.600 5.600 ;
        RECT 2.745 5.260 5.120 5.420 ;
        RECT 7.410 5.360 7.570 5.600 ;
        RECT 9.380 5.425 11.540 5.665 ;
        RECT 11.930 5.635 12.660 5.680 ;
        RECT 11.930 5.470 14.740 5.635 ;
        RECT 9.380 5.405 10.980 5.425 ;
        RECT 1.440 4.870 1.700 5.240 ;
        RECT 1.950 5.080 2.210 5.240 ;
        RECT 1.950 4.920 3.990 5.080 ;
        RECT 1.420 4.650 1.720 4.870 ;
        RECT 1.440 4.280 1.700 4.650 ;
        RECT 1.950 4.280 2.210 4.920 ;
        RECT 3.050 4.740 3.210 4.920 ;
        RECT 3.000 4.620 3.260 4.740 ;
        RECT 4.960 4.660 5.120 5.260 ;
        RECT 6.850 4.930 7.110 5.360 ;
        RECT 6.830 4.710 7.130 4.930 ;
        RECT 2.980 4.400 3.280 4.620 ;
        RECT 4.910 4.580 5.170 4.660 ;
        RECT 3.000 4.280 3.260 4.400 ;
        RECT 4.890 4.360 5.190 4.580 ;
        RECT 4.910 4.280 5.170 4.360 ;
        RECT 6.850 4.280 7.110 4.710 ;
        RECT 7.360 4.280 7.620 5.360 ;
        RECT 10.560 4.340 10.760 5.405 ;
        RECT 12.580 5.375 14.740 5.470 ;
        RECT 13.950 4.340 14.150 5.375 ;
        RECT 10.530 4.180 10.790 4.340 ;
        RECT 13.950 4.180 14.230 4.340 ;
        RECT 0.420 2.850 0.680 3.280 ;
        RECT 1.440 3.200 1.700 3.280 ;
        RECT 4.665 3.200 4.925 3.280 ;
        RECT 1.420 2.980 1.720 3.200 ;
        RECT 4.645 2.980 4.945 3.200 ;
        RECT 10.210 3.180 11.960 3.340 ;
        RECT 1.440 2.900 1.700 2.980 ;
        RECT 4.665 2.900 4.925 2.980 ;
        RECT 9.140 2.965 11.540 2.995 ;
        RECT 0.400 2.630 0.700 2.850 ;
        RECT 8.200 2.765 11.540 2.965 ;
        RECT 11.760 2.970 11.960 3.180 ;
        RECT 12.580 2.970 14.740 3.000 ;
        RECT 11.760 2.770 14.740 2.970 ;
        RECT 0.420 2.200 0.680 2.630 ;
        RECT 3.390 2.290 3.810 2.510 ;
        RECT 1.420 2.000 1.720 2.030 ;
        RECT 8.220 2.000 8.380 2.765 ;
        RECT 9.140 2.735 11.540 2.765 ;
        RECT 12.580 2.740 14.740 2.770 ;
        RECT 0.675 1.840 8.380 2.000 ;
        RECT 8.620 2.360 12.430 2.520 ;
        RECT 1.420 1.810 1.720 1.840 ;
        RECT 0.400 1.600 0.700 1.630 ;
        RECT 8.620 1.600 8.780 2.360 ;
        RECT 12.270 2.155 12.430 2.360 ;
        RECT 9.380 1.860 11.990 2.120 ;
        RECT 12.220 1.895 14.740 2.155 ;
        RECT 0.400 1.440 8.780 1.600 ;
        RECT 0.400 1.410 0.700 1.440 ;
        RECT 11.760 1.260 11.960 1.860 ;
        RECT 0.420 0.980 0.680 1.220 ;
        RECT 2.240 1.030 2.660 1.250 ;
        RECT 11.760 1.240 13.880 1.260 ;
        RECT 3.900 1.080 4.875 1.240 ;
        RECT 0.400 0.760 0.700 0.980 ;
        RECT 4.715 0.900 4.875 1.080 ;
        RECT 11.760 1.080 13.910 1.240 ;
        RECT 11.760 1.060 13.880 1.080 ;
        RECT 1.440 0.820 1.700 0.900 ;
        RECT 4.665 0.820 4.925 0.900 ;
        RECT 0.420 0.520 0.680 0.760 ;
        RECT 1.420 0.600 1.720 0.820 ;
        RECT 4.645 0.600 4.945 0.820 ;
        RECT 1.440 0.520 1.700 0.600 ;
        RECT 4.665 0.520 4.925 0.600 ;
      LAYER Metal2 ;
        RECT 3.030 6.985 3.230 6.990 ;
        RECT 1.420 6.580 1.720 6.800 ;
        RECT 2.980 6.765 3.280 6.985 ;
        RECT 0.400 5.890 0.700 6.110 ;
        RECT 0.450 2.850 0.650 5.890 ;
        RECT 1.470 4.870 1.670 6.580 ;
        RECT 2.300 5.570 2.600 5.790 ;
        RECT 1.420 4.650 1.720 4.870 ;
        RECT 1.470 3.200 1.670 4.650 ;
        RECT 1.420 2.980 1.720 3.200 ;
        RECT 0.400 2.630 0.700 2.850 ;
        RECT 0.450 1.630 0.650 2.630 ;
        RECT 1.470 2.030 1.670 2.980 ;
        RECT 1.420 1.810 1.720 2.030 ;
        RECT 0.400 1.410 0.700 1.630 ;
        RECT 0.450 0.980 0.650 1.410 ;
        RECT 0.400 0.760 0.700 0.980 ;
        RECT 1.470 0.820 1.670 1.810 ;
        RECT 2.350 1.250 2.550 5.570 ;
        RECT 3.030 4.620 3.230 6.765 ;
        RECT 4.890 6.740 5.190 6.960 ;
        RECT 3.450 5.950 3.750 6.170 ;
        RECT 2.980 4.400 3.280 4.620 ;
        RECT 3.500 2.510 3.700 5.950 ;
        RECT 4.940 4.580 5.140 6.740 ;
        RECT 6.830 6.580 7.130 6.800 ;
        RECT 6.880 4.930 7.080 6.580 ;
        RECT 6.830 4.710 7.130 4.930 ;
        RECT 4.890 4.360 5.190 4.580 ;
        RECT 4.645 2.980 4.945 3.200 ;
        RECT 3.450 2.290 3.750 2.510 ;
        RECT 2.300 1.030 2.600 1.250 ;
        RECT 4.695 0.820 4.895 2.980 ;
        RECT 1.420 0.600 1.720 0.820 ;
        RECT 4.645 0.600 4.945 0.820 ;
  END
END twg_rdff_1
END LIBRARY
