VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO twg_hdrsw_4
  CLASS CORE ;
  FOREIGN twg_hdrsw_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE twg_aon ;
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.840000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.710 1.790 12.730 2.090 ;
    END
  END SLEEP
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 1.130 2.460 1.390 2.920 ;
        RECT 2.690 2.460 2.950 2.920 ;
        RECT 4.250 2.460 4.510 2.920 ;
        RECT 5.810 2.460 6.070 2.920 ;
        RECT 7.370 2.460 7.630 2.920 ;
        RECT 8.930 2.460 9.190 2.920 ;
        RECT 10.490 2.460 10.750 2.920 ;
        RECT 12.050 2.460 12.310 2.920 ;
      LAYER Metal2 ;
        RECT 1.110 2.540 12.330 2.840 ;
    END
  END VDDV
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 13.440 4.000 ;
        RECT 0.350 2.460 0.610 3.560 ;
        RECT 1.910 2.460 2.170 3.560 ;
        RECT 3.470 2.460 3.730 3.560 ;
        RECT 5.030 2.460 5.290 3.560 ;
        RECT 6.590 2.460 6.850 3.560 ;
        RECT 8.150 2.460 8.410 3.560 ;
        RECT 9.710 2.460 9.970 3.560 ;
        RECT 11.270 2.460 11.530 3.560 ;
        RECT 12.830 2.460 13.090 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 13.440 0.220 ;
    END
  END VSS
END twg_hdrsw_4
END LIBRARY
