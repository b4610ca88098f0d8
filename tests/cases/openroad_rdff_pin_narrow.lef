# stand-in for twg_rdff_1 with its VDD pin 5 nm narrower than Via2_YX
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO twg_rdff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 15.360 BY 7.560 ;
  SYMMETRY Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.260 1.100 0.600 1.900 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.100 1.500 3.640 1.840 ;
    END
  END CLK
  PIN SAVE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.100 5.700 10.640 6.040 ;
    END
  END SAVE
  PIN RESTORE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.500 5.700 13.040 6.040 ;
    END
  END RESTORE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.700 0.600 14.920 3.150 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 5.655 0.000 5.860 7.560 ;
    END
  END VDD
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 15.360 4.000 ;
    END
  END VDDV
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 15.360 0.220 ;
        RECT 0.000 7.340 15.360 7.780 ;
    END
  END VSS
END twg_rdff_1

END LIBRARY
