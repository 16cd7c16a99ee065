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
    ANTENNADIFFAREA 0.7254 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.795 2.175 0.955 3.28 ;
        RECT 0.795 0.5 0.955 2.835 ;
        RECT 0.18 1.785 0.955 1.995 ;
        RECT 0.795 2.625 1.065 2.835 ;
    END
  END Z
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.16 1.365 2.32 2.025 ;
        RECT 2.16 1.365 2.67 1.575 ;
        RECT 2.16 1.785 2.955 1.995 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5044 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.19 1.785 3.35 2.14 ;
        RECT 3.135 1.785 3.7 1.995 ;
    END
  END TE_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.335 2.48 2.495 3.78 ;
        RECT 3.37 2.32 3.53 3.78 ;
        RECT 0 3.56 4.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.33 0 2.49 1.01 ;
        RECT 3.365 0 3.525 1.1 ;
        RECT 0 -0.22 4.32 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.82 0.55 1.98 3.28 ;
      RECT 1.82 0.44 1.98 3.23 ;
      RECT 1.14 1.38 1.3 2.02 ;
      RECT 1.82 0.55 1.985 0.71 ;
      RECT 1.14 1.39 1.98 1.55 ;
      RECT 1.135 1.81 1.3 1.97 ;
      RECT 3.88 0.55 4.04 3.28 ;
      RECT 3.88 0.44 4.04 1.575 ;
      RECT 3.19 1.28 3.35 1.605 ;
      RECT 3.19 1.39 4.14 1.55 ;
      RECT 3.71 2.65 4.04 2.81 ;
      RECT 2.85 2.2 3.01 3.28 ;
      RECT 2.785 2.625 3.075 2.835 ;
      RECT 0.28 2.2 0.44 3.28 ;
      RECT 0.215 2.625 0.505 2.835 ;
      RECT 1.31 2.2 1.47 3.28 ;
      RECT 1.245 2.625 1.535 2.835 ;
      RECT 2.85 0.44 3.01 1.2 ;
      RECT 2.785 0.525 3.075 0.735 ;
      RECT 0.28 0.44 0.44 1.2 ;
      RECT 0.215 0.525 0.505 0.735 ;
      RECT 1.31 0.5 1.47 1.2 ;
      RECT 1.245 0.525 1.535 0.735 ;
    LAYER Metal2 ;
      RECT 2.785 2.63 3.075 2.83 ;
      RECT 2.785 0.53 3.075 0.73 ;
      RECT 0.215 2.63 0.505 2.83 ;
      RECT 0.215 0.53 0.505 0.73 ;
      RECT 1.245 2.63 1.535 2.83 ;
      RECT 1.245 0.53 1.535 0.73 ;
      RECT 0.21 2.63 3.075 2.83 ;
      RECT 0.21 0.53 3.075 0.73 ;
  END
END udpix_ebufn_2

END LIBRARY
