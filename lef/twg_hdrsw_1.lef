VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO twg_hdrsw_1
  CLASS CORE ;
  FOREIGN twg_hdrsw_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 3.780 ;
  SYMMETRY X Y ;
  SITE twg_aon ;
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.960000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 1.790 3.250 2.090 ;
    END
  END SLEEP
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 1.010 2.460 1.270 2.920 ;
        RECT 2.570 2.460 2.830 2.920 ;
      LAYER Metal2 ;
        RECT 0.990 2.540 2.850 2.840 ;
    END
  END VDDV
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.840 4.000 ;
        RECT 0.230 2.460 0.490 3.560 ;
        RECT 1.790 2.460 2.050 3.560 ;
        RECT 3.350 2.460 3.610 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.840 0.220 ;
    END
  END VSS
END twg_hdrsw_1
END LIBRARY
