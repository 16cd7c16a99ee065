# made by udpixgen from cells/udpix_hitlatch_1.spice and gen/cells/udpix_hitlatch_1.cpp
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO udpix_hitlatch_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN udpix_hitlatch_1 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal1 ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.92 1.365 3.08 3.34 ;
        RECT 2.41 0.44 2.57 1.575 ;
        RECT 1.56 1.365 1.72 2.05 ;
        RECT 1.555 1.365 3.18 1.575 ;
        RECT 1.56 1.785 1.72 1.995 ;
    END
  END Q
  PIN HIT
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.21 1.31 1.37 2.05 ;
        RECT 0.285 1.365 1.375 1.575 ;
    END
  END HIT
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.47 1.755 0.63 2.015 ;
        RECT 0.18 1.785 0.95 1.995 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.81 2.68 0.97 3.78 ;
        RECT 2.41 2.205 2.57 3.78 ;
        RECT 0 3.56 3.36 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.3 0 0.46 0.765 ;
        RECT 2.92 0 3.08 1.185 ;
        RECT 0 -0.22 3.36 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.385 0.44 1.545 0.765 ;
      RECT 1.9 1.755 2.06 3.255 ;
      RECT 0.3 2.205 0.46 3.34 ;
      RECT 2.58 1.755 2.74 2.015 ;
      RECT 1.32 0.525 1.61 0.735 ;
      RECT 1.32 3.045 1.61 3.255 ;
      RECT 1.155 0.55 1.72 0.71 ;
      RECT 1.9 1.81 2.74 1.97 ;
      RECT 0.3 2.23 2.06 2.39 ;
      RECT 1.15 3.07 2.065 3.23 ;
      RECT 1.9 0.44 2.06 1.155 ;
      RECT 0.815 0.44 0.975 1.13 ;
      RECT 0.815 0.55 0.975 0.71 ;
      RECT 0.81 0.97 2.23 1.13 ;
    LAYER Via1 ;
      RECT 1.37 0.535 1.56 0.725 ;
      RECT 1.37 3.055 1.56 3.245 ;
    LAYER Metal2 ;
      RECT 1.365 0.485 1.565 3.295 ;
  END
END udpix_hitlatch_1

END LIBRARY
