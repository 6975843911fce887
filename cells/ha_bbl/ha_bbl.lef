VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ha_bbl
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ha_bbl 0 0 ;
  SIZE 5.520 BY 3.400 ;
  SYMMETRY X Y ;
  SITE obranch ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.365 2.615 1.695 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.365 2.155 1.695 ;
    END
  END B
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.295 2.355 1.465 3.025 ;
    END
  END SUM
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.975 2.355 5.145 3.025 ;
    END
  END COUT
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.160 5.520 3.640 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.520 0.240 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.520 0.085 ;
      RECT 0.000 3.315 5.520 3.485 ;
      RECT 0.145 1.025 0.430 1.195 ;
      RECT 0.145 1.195 0.315 1.865 ;
      RECT 0.145 1.865 1.810 2.035 ;
      RECT 0.260 0.455 0.545 0.705 ;
      RECT 0.260 0.705 0.430 1.025 ;
      RECT 0.375 0.375 0.545 0.455 ;
      RECT 0.375 2.355 0.545 3.315 ;
      RECT 0.565 1.365 0.775 1.695 ;
      RECT 0.605 1.025 2.615 1.195 ;
      RECT 0.605 1.195 0.775 1.365 ;
      RECT 0.835 0.085 1.005 0.705 ;
      RECT 1.045 1.365 1.235 1.695 ;
      RECT 1.180 0.455 1.925 0.625 ;
      RECT 1.525 1.365 1.695 1.865 ;
      RECT 1.755 0.375 1.925 0.455 ;
      RECT 1.755 0.625 1.925 0.705 ;
      RECT 1.985 1.695 2.155 1.865 ;
      RECT 1.985 1.865 3.075 2.035 ;
      RECT 2.155 1.365 2.175 1.695 ;
      RECT 2.215 2.355 2.385 3.315 ;
      RECT 2.445 1.195 2.615 1.365 ;
      RECT 2.615 1.365 2.655 1.695 ;
      RECT 2.675 0.085 2.845 0.705 ;
      RECT 2.675 2.355 2.845 3.025 ;
      RECT 2.790 1.025 4.455 1.195 ;
      RECT 2.905 1.445 3.995 1.615 ;
      RECT 2.905 1.615 3.075 1.865 ;
      RECT 3.595 0.375 3.765 1.025 ;
      RECT 3.595 1.865 4.455 2.035 ;
      RECT 3.595 2.035 3.765 3.025 ;
      RECT 3.805 1.365 3.995 1.445 ;
      RECT 3.805 1.615 3.995 1.695 ;
      RECT 4.055 0.085 4.225 0.705 ;
      RECT 4.055 2.355 4.225 3.315 ;
      RECT 4.285 1.195 4.455 1.865 ;
      RECT 4.515 0.375 4.685 0.455 ;
      RECT 4.515 0.455 4.800 0.705 ;
      RECT 4.630 0.705 4.800 1.025 ;
      RECT 4.630 1.025 5.375 1.195 ;
      RECT 4.630 1.865 4.915 2.035 ;
      RECT 4.745 1.365 4.935 1.695 ;
      RECT 4.745 1.695 4.915 1.865 ;
      RECT 4.975 0.085 5.145 0.705 ;
      RECT 5.090 1.865 5.375 2.035 ;
      RECT 5.090 2.035 5.260 2.355 ;
      RECT 5.145 2.355 5.260 2.525 ;
      RECT 5.205 1.195 5.375 1.865 ;
    LAYER met1 ;
      RECT 0.620 0.470 1.410 0.610 ;
      RECT 0.620 0.610 0.760 1.880 ;
      RECT 0.620 1.880 1.335 2.020 ;
      RECT 1.005 1.415 1.295 1.645 ;
      RECT 1.080 1.040 3.020 1.180 ;
      RECT 1.080 1.180 1.220 1.415 ;
      RECT 1.120 0.425 1.410 0.470 ;
      RECT 1.120 0.610 1.410 0.655 ;
      RECT 1.195 2.020 1.335 2.325 ;
      RECT 1.195 2.325 1.525 2.510 ;
      RECT 1.235 2.510 1.525 2.555 ;
      RECT 1.580 1.835 1.870 1.880 ;
      RECT 1.580 1.880 4.860 2.020 ;
      RECT 1.580 2.020 1.870 2.065 ;
      RECT 2.615 2.325 2.905 2.555 ;
      RECT 2.690 2.020 2.830 2.325 ;
      RECT 2.730 0.995 3.020 1.040 ;
      RECT 2.730 1.180 3.020 1.225 ;
      RECT 4.570 1.835 4.860 1.880 ;
      RECT 4.570 2.020 4.860 2.065 ;
  END
END ha_bbl

END LIBRARY
