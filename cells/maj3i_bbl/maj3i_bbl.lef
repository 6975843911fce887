VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO maj3i_bbl
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN maj3i_bbl 0 0 ;
  SIZE 3.680 BY 3.400 ;
  SYMMETRY X Y ;
  SITE obranch ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.215 0.775 2.080 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.295 1.215 1.465 2.080 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.215 1.215 2.385 2.080 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.375 0.315 2.920 ;
    END
  END Y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.160 3.680 3.640 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.680 0.085 ;
      RECT 0.000 3.315 3.680 3.485 ;
      RECT 0.315 0.375 0.545 1.045 ;
      RECT 0.315 2.250 0.545 2.920 ;
      RECT 1.295 0.085 1.465 1.045 ;
      RECT 1.295 2.250 1.465 3.315 ;
      RECT 2.215 0.375 2.385 1.045 ;
      RECT 2.215 2.250 2.385 2.920 ;
      RECT 2.905 1.215 3.075 2.080 ;
      RECT 3.135 0.085 3.305 1.045 ;
      RECT 3.135 2.250 3.305 3.315 ;
    LAYER met1 ;
      RECT 0.315 0.595 2.445 0.825 ;
      RECT 0.315 2.470 2.445 2.700 ;
      RECT 0.545 1.265 3.135 1.495 ;
  END
END maj3i_bbl

END LIBRARY
