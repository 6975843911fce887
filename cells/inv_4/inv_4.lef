VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_4 0 0 ;
  SIZE 2.760 BY 3.400 ;
  SYMMETRY X Y ;
  SITE obranch ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.375 1.215 0.665 1.805 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.395 1.005 3.005 ;
    END
  END Y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.160 2.760 3.640 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.760 0.085 ;
      RECT 0.000 3.315 2.760 3.485 ;
      RECT 0.375 0.085 0.545 1.045 ;
      RECT 0.375 1.975 0.545 3.315 ;
      RECT 0.835 0.375 1.005 0.395 ;
      RECT 1.005 1.635 1.925 1.805 ;
      RECT 1.295 0.085 1.465 1.045 ;
      RECT 1.295 1.975 1.465 3.315 ;
      RECT 1.755 0.375 1.925 1.635 ;
      RECT 1.755 1.805 1.925 3.005 ;
      RECT 2.215 0.085 2.385 1.045 ;
      RECT 2.215 1.975 2.385 3.315 ;
  END
END inv_4

END LIBRARY
