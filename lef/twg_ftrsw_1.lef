VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO twg_ftrsw_1
  CLASS CORE ;
  FOREIGN twg_ftrsw_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE twg_aon ;
  PIN SLEEP_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.324000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.600 1.450 1.800 1.750 ;
    END
  END SLEEP_B
  PIN VSSV
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.220 0.800 0.520 1.140 ;
      LAYER Metal2 ;
        RECT 0.220 0.820 2.180 1.120 ;
    END
  END VSSV
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.400 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.900 0.220 2.160 1.080 ;
        RECT 0.000 -0.220 2.400 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.070 0.780 1.330 1.160 ;
  END
END twg_ftrsw_1
END LIBRARY
