VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO csc0_cmos
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN csc0_cmos 0 0 ;
  SIZE 2.300 BY 3.400 ;
  SYMMETRY X Y ;
  SITE obranch ;
  PIN C0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.585 1.215 0.755 1.805 ;
    END
  END C0
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.545 1.215 1.715 1.805 ;
    END
  END C1
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.215 1.235 1.805 ;
    END
  END CI
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.375 0.315 2.985 ;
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
      RECT 0.315 0.375 0.545 1.045 ;
      RECT 0.315 1.975 0.545 2.985 ;
      RECT 0.835 0.085 1.005 1.045 ;
      RECT 0.835 1.975 1.005 2.985 ;
      RECT 1.295 1.975 1.465 3.315 ;
      RECT 1.755 0.375 1.925 1.045 ;
      RECT 1.755 1.975 1.925 2.985 ;
    LAYER met1 ;
      RECT 0.315 0.595 1.985 0.825 ;
      RECT 0.775 2.365 1.985 2.595 ;
  END
END csc0_cmos

END LIBRARY
