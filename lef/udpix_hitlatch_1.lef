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
        RECT 0.28 0.525 0.44 3.34 ;
        RECT 0.28 0.44 0.44 3.255 ;
        RECT 2.07 1.345 2.23 1.605 ;
        RECT 0.275 1.365 2.23 1.575 ;
        RECT 0.28 1.785 0.44 1.995 ;
        RECT 0.28 2.625 0.44 2.835 ;
    END
  END Q
  PIN HIT
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2054 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.14 1.755 1.3 2.015 ;
        RECT 0.96 1.785 1.73 1.995 ;
    END
  END HIT
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2054 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.58 1.73 2.74 1.995 ;
        RECT 1.97 1.785 2.74 1.995 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.92 2.68 3.08 3.78 ;
        RECT 0.8 2.68 0.96 3.78 ;
        RECT 0 3.56 3.36 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.82 0 1.98 0.79 ;
        RECT 0.795 0 0.955 1.1 ;
        RECT 0 -0.22 3.36 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.335 2.175 2.495 3.08 ;
      RECT 2.92 0.5 3.08 2.39 ;
      RECT 0.62 1.755 0.78 2.415 ;
      RECT 2.41 1.39 3.18 1.55 ;
      RECT 0.62 2.23 3.08 2.39 ;
      RECT 1.31 0.55 1.47 1.185 ;
      RECT 2.41 0.5 2.57 1.155 ;
      RECT 2.16 0.55 2.725 0.71 ;
      RECT 1.31 0.97 2.57 1.13 ;
  END
END udpix_hitlatch_1

END LIBRARY
