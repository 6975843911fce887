VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO csc1_cmos
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN csc1_cmos 0 0 ;
  SIZE 5.980 BY 3.400 ;
  SYMMETRY X Y ;
  SITE obranch ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.225 0.940 5.395 2.080 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.265 0.940 4.435 2.080 ;
    END
  END A1
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.545 0.940 1.715 2.080 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.585 0.940 0.755 2.080 ;
    END
  END B1
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.940 1.235 2.080 ;
    END
  END CI
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.665 0.940 5.835 2.920 ;
    END
  END Y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.160 5.980 3.640 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.980 0.085 ;
      RECT 0.000 3.315 5.980 3.485 ;
      RECT 0.375 0.085 0.545 0.770 ;
      RECT 0.375 2.250 0.545 2.920 ;
      RECT 0.835 2.250 1.005 3.315 ;
      RECT 1.295 0.440 1.465 0.770 ;
      RECT 1.295 2.250 1.465 2.920 ;
      RECT 1.755 0.085 1.925 0.770 ;
      RECT 1.755 2.250 1.925 2.920 ;
      RECT 2.675 0.085 2.845 0.770 ;
      RECT 2.675 2.250 2.845 3.315 ;
      RECT 2.905 0.940 3.075 2.080 ;
      RECT 3.135 0.440 3.305 0.600 ;
      RECT 3.135 0.600 3.535 0.770 ;
      RECT 3.135 2.250 3.535 2.420 ;
      RECT 3.135 2.420 3.305 2.920 ;
      RECT 3.365 0.770 3.535 2.250 ;
      RECT 4.055 0.085 4.225 0.770 ;
      RECT 4.055 2.250 4.225 2.920 ;
      RECT 4.515 2.250 4.685 3.315 ;
      RECT 4.745 0.940 4.915 2.080 ;
      RECT 4.975 0.440 5.145 0.770 ;
      RECT 4.975 2.250 5.145 2.920 ;
      RECT 5.435 0.085 5.605 0.770 ;
      RECT 5.435 2.250 5.665 2.920 ;
    LAYER met1 ;
      RECT 0.315 2.470 1.525 2.700 ;
      RECT 1.235 0.490 1.525 0.720 ;
      RECT 1.265 0.720 1.495 0.910 ;
      RECT 1.265 0.910 3.135 1.025 ;
      RECT 1.380 1.025 3.135 1.140 ;
      RECT 1.695 2.470 3.105 2.585 ;
      RECT 1.695 2.585 2.990 2.700 ;
      RECT 2.875 1.140 3.105 2.470 ;
      RECT 3.305 0.910 4.975 1.140 ;
      RECT 3.995 2.470 5.205 2.700 ;
      RECT 4.915 0.490 5.865 0.720 ;
      RECT 5.605 0.910 5.895 1.140 ;
      RECT 5.635 0.720 5.865 0.910 ;
  END
END csc1_cmos

END LIBRARY
