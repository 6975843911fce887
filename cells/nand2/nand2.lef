VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nand2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN nand2 0 0 ;
  SIZE 1.840 BY 3.400 ;
  SYMMETRY X Y ;
  SITE obranch ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.595 1.215 0.765 1.805 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.075 1.215 1.245 1.805 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.375 1.975 0.545 2.985 ;
    END
  END Y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.160 1.840 3.640 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.000 3.315 1.840 3.485 ;
      RECT 0.375 0.085 0.545 1.045 ;
      RECT 0.835 1.975 1.005 3.315 ;
      RECT 1.295 0.375 1.465 0.795 ;
      RECT 1.295 0.795 1.710 0.965 ;
      RECT 1.295 0.965 1.465 1.045 ;
      RECT 1.295 1.975 1.465 2.395 ;
      RECT 1.295 2.395 1.710 2.565 ;
      RECT 1.295 2.565 1.465 2.985 ;
    LAYER met1 ;
      RECT 0.315 2.365 1.770 2.595 ;
      RECT 1.480 0.765 1.770 0.995 ;
      RECT 1.555 0.995 1.695 2.365 ;
  END
END nand2

END LIBRARY
