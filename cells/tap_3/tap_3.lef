VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tap_3
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tap_3 0 0 ;
  SIZE 1.380 BY 3.400 ;
  SYMMETRY X Y ;
  SITE obranch ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.160 1.380 3.640 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.000 3.315 1.380 3.485 ;
  END
END tap_3

END LIBRARY
