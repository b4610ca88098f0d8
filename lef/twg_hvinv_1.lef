VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO twg_hvinv_1
  CLASS CORE ;
  FOREIGN twg_hvinv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE twg_aon ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.402000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 1.600 0.800 1.940 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.326400 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.955 2.100 1.265 2.940 ;
        RECT 1.005 0.840 1.265 2.100 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.440 4.000 ;
        RECT 0.175 2.460 0.435 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.220 0.435 1.080 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
END twg_hvinv_1
END LIBRARY
