VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO twg_hdrsw_1
  CLASS CORE ;
  FOREIGN twg_hdrsw_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 3.780 ;
  SYMMETRY X Y ;
  SITE twg_aon ;
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.168000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.550 0.500 4.210 0.800 ;
    END
  END SLEEP
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 1.970 1.080 2.230 2.920 ;
        RECT 3.530 1.080 3.790 2.920 ;
      LAYER Metal2 ;
        RECT 1.950 1.850 3.810 2.150 ;
    END
  END VDDV
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 5.760 4.000 ;
        RECT 1.190 1.080 1.450 3.560 ;
        RECT 2.750 1.080 3.010 3.560 ;
        RECT 4.310 1.080 4.570 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 5.760 0.220 ;
    END
  END VSS
END twg_hdrsw_1
END LIBRARY
