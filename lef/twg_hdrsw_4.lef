VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO twg_hdrsw_4
  CLASS CORE ;
  FOREIGN twg_hdrsw_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 15.360 BY 3.780 ;
  SYMMETRY X Y ;
  SITE twg_aon ;
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 12.672000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.670 0.500 13.690 0.800 ;
    END
  END SLEEP
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 2.090 1.080 2.350 2.920 ;
        RECT 3.650 1.080 3.910 2.920 ;
        RECT 5.210 1.080 5.470 2.920 ;
        RECT 6.770 1.080 7.030 2.920 ;
        RECT 8.330 1.080 8.590 2.920 ;
        RECT 9.890 1.080 10.150 2.920 ;
        RECT 11.450 1.080 11.710 2.920 ;
        RECT 13.010 1.080 13.270 2.920 ;
      LAYER Metal2 ;
        RECT 2.070 1.850 13.290 2.150 ;
    END
  END VDDV
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 15.360 4.000 ;
        RECT 1.310 1.080 1.570 3.560 ;
        RECT 2.870 1.080 3.130 3.560 ;
        RECT 4.430 1.080 4.690 3.560 ;
        RECT 5.990 1.080 6.250 3.560 ;
        RECT 7.550 1.080 7.810 3.560 ;
        RECT 9.110 1.080 9.370 3.560 ;
        RECT 10.670 1.080 10.930 3.560 ;
        RECT 12.230 1.080 12.490 3.560 ;
        RECT 13.790 1.080 14.050 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 15.360 0.220 ;
    END
  END VSS
END twg_hdrsw_4
END LIBRARY
