VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_1 0 0 ;
  SIZE 1.380 BY 3.400 ;
  SYMMETRY X Y ;
  SITE obranch ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.390 1.215 0.650 1.805 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.820 0.395 0.990 3.005 ;
    END
  END Y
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
      RECT 0.390 0.085 0.560 1.045 ;
      RECT 0.390 1.975 0.560 3.315 ;
      RECT 0.820 0.375 0.990 0.395 ;
  END
END inv_1

END LIBRARY
