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
        RECT 2.92 0.735 3.08 3.28 ;
        RECT 2.92 0.5 3.08 3.255 ;
        RECT 1.13 1.345 1.29 1.605 ;
        RECT 2.615 0.945 3.18 1.155 ;
        RECT 1.13 1.365 3.08 1.575 ;
        RECT 2.92 2.625 3.175 2.835 ;
    END
  END Q
  PIN HIT
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.62 1.345 0.78 1.605 ;
        RECT 0.18 1.365 0.95 1.575 ;
    END
  END HIT
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.1 1.755 2.26 2.015 ;
        RECT 0.21 1.785 2.4 1.995 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.28 2.68 0.44 3.78 ;
        RECT 2.335 2.68 2.495 3.78 ;
        RECT 0 3.56 3.36 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.335 0 2.495 0.76 ;
        RECT 0 -0.22 3.36 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.795 0.44 0.955 0.76 ;
      RECT 1.31 2.205 1.47 3.23 ;
      RECT 1.82 2.595 1.98 3.195 ;
      RECT 2.58 1.755 2.74 2.415 ;
      RECT 1.245 0.525 1.535 0.735 ;
      RECT 1.245 2.625 1.535 2.835 ;
      RECT 0.795 0.55 1.535 0.71 ;
      RECT 1.31 2.23 2.74 2.39 ;
      RECT 1.245 2.65 2.155 2.81 ;
      RECT 0.28 0.44 0.44 1.155 ;
      RECT 1.815 0.44 1.975 1.185 ;
      RECT 1.815 0.55 1.975 0.71 ;
      RECT 0.18 0.97 1.98 1.13 ;
    LAYER Via1 ;
      RECT 1.295 0.535 1.485 0.725 ;
      RECT 1.295 2.635 1.485 2.825 ;
    LAYER Metal2 ;
      RECT 1.29 0.485 1.49 2.875 ;
  END
END udpix_hitlatch_1

END LIBRARY
