VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fill_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fill_1 0 0 ;
  SIZE 0.460 BY 3.400 ;
  SYMMETRY X Y ;
  SITE obranch ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.160 0.460 3.640 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.460 0.085 ;
      RECT 0.000 3.315 0.460 3.485 ;
  END
END fill_1

END LIBRARY
