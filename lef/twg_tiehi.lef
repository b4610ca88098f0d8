VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO twg_tiehi
  CLASS CORE ;
  FOREIGN twg_tiehi ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE twg_aon ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.204000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.955 2.200 1.265 2.940 ;
    END
  END HI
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
  OBS
      LAYER Metal1 ;
        RECT 0.175 1.600 1.265 1.940 ;
        RECT 1.005 0.840 1.265 1.600 ;
  END
END twg_tiehi
END LIBRARY
