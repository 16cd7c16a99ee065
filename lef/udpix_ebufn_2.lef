# made by udpixgen from cells/udpix_ebufn_2.spice and gen/cells/udpix_ebufn_2.cpp
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO udpix_ebufn_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN udpix_ebufn_2 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7347 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.81 1.785 0.97 3.28 ;
        RECT 0.805 0.5 0.965 1.155 ;
        RECT 0.18 0.525 0.47 0.735 ;
        RECT 0.18 1.785 0.47 1.995 ;
        RECT 0.18 0.525 0.965 0.735 ;
        RECT 0.18 1.785 0.97 1.995 ;
        RECT 0.63 2.205 1.655 2.415 ;
    END
  END Z
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.175 1.755 2.335 2.415 ;
        RECT 2.175 2.205 3.095 2.415 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5044 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.195 1.765 3.355 2.025 ;
        RECT 2.855 1.785 3.7 1.995 ;
    END
  END TE_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.345 2.68 2.505 3.78 ;
        RECT 3.365 2.34 3.525 3.78 ;
        RECT 0 3.56 4.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.345 0 2.505 0.76 ;
        RECT 3.365 0 3.525 1.155 ;
        RECT 0 -0.22 4.32 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.835 1.365 1.995 3.28 ;
      RECT 1.835 0.44 1.995 0.76 ;
      RECT 1.155 1.735 1.315 1.995 ;
      RECT 1.77 0.525 2.06 0.735 ;
      RECT 1.77 1.365 2.06 1.575 ;
      RECT 1.6 0.55 2.165 0.71 ;
      RECT 1.665 1.39 2.23 1.55 ;
      RECT 1.155 1.81 1.995 1.97 ;
      RECT 3.88 0.945 4.04 3.26 ;
      RECT 3.88 0.44 4.04 2.81 ;
      RECT 2.515 1.335 2.675 2.025 ;
      RECT 3.705 0.97 4.135 1.13 ;
      RECT 2.515 1.39 4.14 1.55 ;
      RECT 2.855 2.595 3.015 3.34 ;
      RECT 2.79 3.045 3.08 3.255 ;
      RECT 0.29 2.34 0.45 3.34 ;
      RECT 0.225 3.045 0.515 3.255 ;
      RECT 1.325 2.595 1.485 3.34 ;
      RECT 1.26 3.045 1.55 3.255 ;
      RECT 2.855 0.44 3.015 1.155 ;
      RECT 0.29 0.94 0.45 1.575 ;
      RECT 1.325 0.94 1.485 1.55 ;
      RECT 1.145 0.97 3.015 1.13 ;
      RECT 0.29 1.39 1.485 1.55 ;
    LAYER Via1 ;
      RECT 2.84 3.055 3.03 3.245 ;
      RECT 0.275 3.055 0.465 3.245 ;
      RECT 1.31 3.055 1.5 3.245 ;
      RECT 0.23 0.535 0.42 0.725 ;
      RECT 0.23 1.795 0.42 1.985 ;
      RECT 1.82 0.535 2.01 0.725 ;
      RECT 1.82 1.375 2.01 1.565 ;
    LAYER Metal2 ;
      RECT 2.79 3.05 3.08 3.25 ;
      RECT 0.225 3.05 0.515 3.25 ;
      RECT 1.26 3.05 1.55 3.25 ;
      RECT 0.225 0.485 0.425 2.035 ;
      RECT 1.815 0.485 2.015 1.615 ;
      RECT 0.225 3.05 3.08 3.25 ;
  END
END udpix_ebufn_2

END LIBRARY
