VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nor3
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN nor3 0 0 ;
  SIZE 2.300 BY 3.400 ;
  SYMMETRY X Y ;
  SITE obranch ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.585 1.215 0.755 1.805 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.215 1.235 1.805 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.545 1.215 1.715 1.805 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.375 1.005 1.045 ;
    END
  END Y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.160 2.300 3.640 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.300 0.085 ;
      RECT 0.000 3.315 2.300 3.485 ;
      RECT 0.375 0.085 0.545 1.045 ;
      RECT 0.375 1.975 0.545 3.315 ;
      RECT 1.295 0.085 1.465 1.045 ;
      RECT 1.755 0.375 1.925 0.795 ;
      RECT 1.755 0.795 2.170 0.965 ;
      RECT 1.755 0.965 1.925 1.045 ;
      RECT 1.755 1.975 1.925 2.395 ;
      RECT 1.755 2.395 2.170 2.565 ;
      RECT 1.755 2.565 1.925 2.985 ;
    LAYER met1 ;
      RECT 0.775 0.765 2.230 0.995 ;
      RECT 1.940 2.365 2.230 2.595 ;
      RECT 2.015 0.995 2.155 2.365 ;
  END
END nor3

END LIBRARY
