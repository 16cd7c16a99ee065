# made by udpixgen from cells/udpix_hitlatch_1.spice and gen/cells/udpix_hitlatch_1.cpp
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO udpix_hitlatch_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN udpix_hitlatch_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.315 0.525 0.475 3.28 ;
        RECT 0.315 0.44 0.475 3.255 ;
        RECT 0.185 0.945 0.475 1.155 ;
        RECT 0.185 1.785 0.475 1.995 ;
        RECT 0.18 2.625 0.95 2.835 ;
    END
  END Q
  PIN HIT
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.06 1.755 2.22 2.025 ;
        RECT 0.655 1.785 2.22 1.995 ;
    END
  END HIT
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2470 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.225 1.785 3.385 2.16 ;
        RECT 2.88 1.785 3.66 1.995 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.855 2.68 2.015 3.78 ;
        RECT 3.4 2.34 3.56 3.78 ;
        RECT 0.835 3.02 0.995 3.78 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.37 0 2.53 0.76 ;
        RECT 0.83 0 0.99 0.76 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.885 2.65 3.045 3.34 ;
      RECT 3.4 0.7 3.56 1.605 ;
      RECT 0.655 0.97 0.815 1.605 ;
      RECT 2.335 1.365 2.625 1.575 ;
      RECT 2.335 3.045 2.625 3.255 ;
      RECT 0.655 1.39 3.66 1.55 ;
      RECT 2.335 3.07 3.22 3.23 ;
      RECT 1.345 2.175 1.505 3.34 ;
      RECT 1.345 0.44 1.505 1.21 ;
      RECT 2.54 1.755 2.7 2.81 ;
      RECT 1.69 0.525 1.98 0.735 ;
      RECT 1.69 2.205 1.98 2.415 ;
      RECT 1.345 0.55 1.98 0.71 ;
      RECT 1.34 2.23 2.705 2.39 ;
      RECT 1.855 0.915 2.015 1.175 ;
      RECT 2.89 0.44 3.05 1.13 ;
      RECT 2.71 0.55 3.05 0.71 ;
      RECT 1.855 0.97 3.05 1.13 ;
    LAYER Via1 ;
      RECT 2.385 1.375 2.575 1.565 ;
      RECT 2.385 3.055 2.575 3.245 ;
      RECT 1.74 0.535 1.93 0.725 ;
      RECT 1.74 2.215 1.93 2.405 ;
    LAYER Metal2 ;
      RECT 2.38 1.325 2.58 3.295 ;
      RECT 1.735 0.485 1.935 2.455 ;
  END
END udpix_hitlatch_1

END LIBRARY
