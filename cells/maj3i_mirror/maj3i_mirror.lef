VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO maj3i_mirror
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN maj3i_mirror 0 0 ;
  SIZE 3.220 BY 3.400 ;
  SYMMETRY X Y ;
  SITE obranch ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.295 1.555 1.465 2.080 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.215 0.775 2.080 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.465 1.215 2.635 2.080 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.215 0.375 2.385 1.045 ;
    END
  END Y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.160 3.220 3.640 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.220 0.085 ;
      RECT 0.000 3.315 3.220 3.485 ;
      RECT 0.375 0.085 0.545 1.045 ;
      RECT 0.375 2.250 0.545 3.315 ;
      RECT 0.775 1.215 2.155 1.385 ;
      RECT 0.835 0.375 1.005 1.045 ;
      RECT 0.835 2.250 1.005 2.920 ;
      RECT 1.295 0.085 1.465 1.045 ;
      RECT 1.295 2.250 1.465 3.315 ;
      RECT 1.985 1.385 2.155 1.545 ;
      RECT 2.215 2.250 3.090 2.420 ;
      RECT 2.215 2.420 2.385 2.920 ;
      RECT 2.385 0.875 3.090 1.045 ;
      RECT 2.675 0.375 2.845 0.705 ;
      RECT 2.675 2.695 2.845 3.025 ;
    LAYER met1 ;
      RECT 0.775 0.380 1.065 0.425 ;
      RECT 0.775 0.425 2.905 0.565 ;
      RECT 0.775 0.565 1.065 0.610 ;
      RECT 0.775 2.720 1.065 2.765 ;
      RECT 0.775 2.765 2.905 2.905 ;
      RECT 0.775 2.905 1.065 2.950 ;
      RECT 2.615 0.380 2.905 0.425 ;
      RECT 2.615 0.565 2.905 0.610 ;
      RECT 2.615 2.720 2.905 2.765 ;
      RECT 2.615 2.905 2.905 2.950 ;
      RECT 2.860 0.845 3.150 1.075 ;
      RECT 2.860 2.220 3.150 2.450 ;
      RECT 2.935 1.075 3.075 2.220 ;
  END
END maj3i_mirror

END LIBRARY
