VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO twg_hvbuf_2
  CLASS CORE ;
  FOREIGN twg_hvbuf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 3.780 ;
  SYMMETRY X Y ;
  SITE twg_aon ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.402000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.765 1.300 1.285 1.660 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.364800 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.865 1.760 2.125 2.920 ;
        RECT 1.865 1.500 2.225 1.760 ;
        RECT 1.965 0.860 2.225 1.500 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.360 4.000 ;
        RECT 1.085 2.460 1.345 3.560 ;
        RECT 2.645 2.460 2.905 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.135 0.220 1.395 1.080 ;
        RECT 2.795 0.220 3.055 1.080 ;
        RECT 0.000 -0.220 3.360 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.305 2.180 0.565 2.920 ;
        RECT 0.305 1.920 1.665 2.180 ;
        RECT 0.305 0.860 0.565 1.920 ;
  END
END twg_hvbuf_2
END LIBRARY
