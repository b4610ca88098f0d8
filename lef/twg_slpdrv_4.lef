VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO twg_slpdrv_4
  CLASS CORE ;
  FOREIGN twg_slpdrv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 3.780 ;
  SYMMETRY X Y ;
  SITE twg_aon ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.402000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.655 1.300 1.175 1.660 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.729600 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.755 1.760 2.015 2.920 ;
        RECT 3.315 1.760 3.575 2.920 ;
        RECT 1.755 1.500 3.775 1.760 ;
        RECT 1.855 0.860 2.115 1.500 ;
        RECT 3.515 0.860 3.775 1.500 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.800 4.000 ;
        RECT 0.975 2.460 1.235 3.560 ;
        RECT 2.535 2.460 2.795 3.560 ;
        RECT 4.095 2.460 4.355 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.025 0.220 1.285 1.080 ;
        RECT 2.685 0.220 2.945 1.080 ;
        RECT 4.345 0.220 4.605 1.080 ;
        RECT 0.000 -0.220 4.800 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.195 2.180 0.455 2.920 ;
        RECT 0.195 1.920 1.555 2.180 ;
        RECT 0.195 0.860 0.455 1.920 ;
  END
END twg_slpdrv_4
END LIBRARY
