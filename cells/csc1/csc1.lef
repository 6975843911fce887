VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO csc1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN csc1 0 0 ;
  SIZE 4.140 BY 3.400 ;
  SYMMETRY X Y ;
  SITE obranch ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.505 0.940 1.675 2.080 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.545 0.940 0.715 2.080 ;
    END
  END A1
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.025 0.940 1.195 2.080 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.945 0.940 3.115 2.080 ;
    END
  END B1
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.940 2.155 2.080 ;
    END
  END CI
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.825 0.520 3.995 2.920 ;
    END
  END Y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.160 4.140 3.640 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 4.140 0.085 ;
      RECT 0.000 3.315 4.140 3.485 ;
      RECT 0.375 0.440 0.545 0.770 ;
      RECT 0.835 2.250 1.005 3.315 ;
      RECT 1.295 0.085 1.465 0.770 ;
      RECT 1.755 0.440 1.925 0.770 ;
      RECT 2.215 2.250 2.385 2.920 ;
      RECT 2.465 0.940 2.635 2.080 ;
      RECT 2.675 2.250 2.845 3.315 ;
      RECT 3.135 0.085 3.305 0.770 ;
      RECT 3.425 0.940 3.595 2.080 ;
      RECT 3.595 2.250 3.825 2.920 ;
    LAYER met1 ;
      RECT 0.315 0.490 4.055 0.720 ;
      RECT 0.485 1.280 2.695 1.510 ;
      RECT 1.445 0.910 3.655 1.140 ;
      RECT 2.155 2.470 3.825 2.700 ;
  END
END csc1

END LIBRARY
