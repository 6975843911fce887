VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ha_cmos
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ha_cmos 0 0 ;
  SIZE 5.980 BY 3.400 ;
  SYMMETRY X Y ;
  SITE obranch ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.285 1.365 4.455 1.695 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 1.365 3.535 1.695 ;
    END
  END B
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.375 0.375 0.545 0.705 ;
    END
  END SUM
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.435 0.375 5.605 0.705 ;
    END
  END COUT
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
      RECT 0.145 1.025 0.545 1.195 ;
      RECT 0.145 1.195 0.315 1.865 ;
      RECT 0.145 1.865 0.545 2.035 ;
      RECT 0.375 0.705 0.545 1.025 ;
      RECT 0.375 2.035 0.545 3.025 ;
      RECT 0.605 1.365 0.890 1.615 ;
      RECT 0.605 1.615 0.775 1.695 ;
      RECT 0.720 1.025 1.810 1.195 ;
      RECT 0.720 1.195 0.890 1.365 ;
      RECT 0.835 0.085 1.005 0.705 ;
      RECT 0.835 2.355 1.005 3.315 ;
      RECT 1.525 1.195 1.695 1.865 ;
      RECT 1.525 1.865 2.730 2.035 ;
      RECT 1.640 0.455 1.925 0.705 ;
      RECT 1.640 0.705 1.810 1.025 ;
      RECT 1.755 0.375 1.925 0.455 ;
      RECT 1.755 2.035 1.925 3.025 ;
      RECT 1.985 1.025 3.190 1.195 ;
      RECT 1.985 1.195 2.155 1.695 ;
      RECT 2.215 0.375 2.385 0.455 ;
      RECT 2.215 0.455 2.845 0.625 ;
      RECT 2.215 0.625 2.385 0.705 ;
      RECT 2.215 2.355 2.385 3.315 ;
      RECT 2.560 2.035 2.730 2.355 ;
      RECT 2.560 2.355 3.305 2.525 ;
      RECT 2.905 1.195 3.075 1.865 ;
      RECT 2.905 1.865 5.375 2.035 ;
      RECT 3.020 0.455 3.305 0.705 ;
      RECT 3.020 0.705 3.190 1.025 ;
      RECT 3.135 0.375 3.305 0.455 ;
      RECT 3.135 2.525 3.305 3.025 ;
      RECT 3.325 1.365 3.365 1.695 ;
      RECT 3.365 1.025 4.915 1.195 ;
      RECT 3.365 1.195 3.535 1.365 ;
      RECT 3.805 1.365 3.995 1.445 ;
      RECT 3.805 1.445 4.285 1.615 ;
      RECT 3.805 1.615 3.995 1.695 ;
      RECT 4.055 0.085 4.225 0.705 ;
      RECT 4.055 2.355 4.225 3.315 ;
      RECT 4.515 0.375 4.685 0.705 ;
      RECT 4.515 2.035 4.685 3.025 ;
      RECT 4.745 1.195 4.915 1.365 ;
      RECT 4.745 1.365 4.935 1.695 ;
      RECT 4.975 0.085 5.145 0.705 ;
      RECT 4.975 2.355 5.145 3.315 ;
      RECT 5.205 1.365 5.415 1.695 ;
      RECT 5.205 1.695 5.375 1.865 ;
      RECT 5.435 0.705 5.605 1.025 ;
      RECT 5.435 1.025 5.835 1.195 ;
      RECT 5.435 2.355 5.720 2.525 ;
      RECT 5.435 2.525 5.605 3.025 ;
      RECT 5.550 1.865 5.835 2.035 ;
      RECT 5.550 2.035 5.720 2.355 ;
      RECT 5.665 1.195 5.835 1.865 ;
    LAYER met1 ;
      RECT 2.615 0.425 2.905 0.470 ;
      RECT 2.615 0.470 4.745 0.610 ;
      RECT 2.615 0.610 2.905 0.655 ;
      RECT 4.455 0.425 4.745 0.470 ;
      RECT 4.455 0.610 4.745 0.655 ;
  END
END ha_cmos

END LIBRARY
