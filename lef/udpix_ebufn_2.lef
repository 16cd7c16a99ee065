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
        RECT 0.795 1.995 0.955 3.28 ;
        RECT 0.795 0.44 0.955 3.255 ;
        RECT 0.395 1.785 0.96 1.995 ;
        RECT 0.795 2.625 0.955 2.835 ;
    END
  END Z
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.165 1.725 2.325 2.075 ;
        RECT 2.165 1.785 2.73 1.995 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5044 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.195 1.75 3.355 2.025 ;
        RECT 2.91 1.785 3.475 1.995 ;
    END
  END TE_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.34 2.48 2.5 3.78 ;
        RECT 3.37 2.205 3.53 3.78 ;
        RECT 0 3.56 4.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.34 0 2.5 1.01 ;
        RECT 3.37 0 3.53 1.1 ;
        RECT 0 -0.22 4.32 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.825 0.525 1.985 3.28 ;
      RECT 1.825 0.44 1.985 3.23 ;
      RECT 1.145 1.39 1.305 2.02 ;
      RECT 1.825 0.55 2.16 0.71 ;
      RECT 1.145 1.39 1.985 1.55 ;
      RECT 1.14 1.81 1.985 1.97 ;
      RECT 1.825 2.23 1.985 2.39 ;
      RECT 1.825 3.07 1.985 3.23 ;
      RECT 3.88 1.13 4.04 3.34 ;
      RECT 3.88 0.44 4.04 2.81 ;
      RECT 2.51 1.335 2.67 1.605 ;
      RECT 2.505 1.39 4.04 1.55 ;
      RECT 3.71 2.23 4.04 2.39 ;
      RECT 3.71 2.65 4.04 2.81 ;
      RECT 2.855 2.2 3.015 3.28 ;
      RECT 2.79 2.205 3.08 2.415 ;
      RECT 0.28 2.2 0.44 3.28 ;
      RECT 0.215 2.205 0.505 2.415 ;
      RECT 1.315 2.2 1.475 3.28 ;
      RECT 1.25 2.205 1.54 2.415 ;
      RECT 2.85 0.44 3.01 1.2 ;
      RECT 2.785 0.945 3.075 1.155 ;
      RECT 0.28 0.44 0.44 1.2 ;
      RECT 0.215 0.945 0.505 1.155 ;
      RECT 1.315 0.44 1.475 1.2 ;
      RECT 1.25 0.945 1.54 1.155 ;
    LAYER Metal2 ;
      RECT 2.79 2.21 3.08 2.41 ;
      RECT 2.785 0.95 3.075 1.15 ;
      RECT 0.215 2.21 0.505 2.41 ;
      RECT 0.215 0.95 0.505 1.15 ;
      RECT 1.25 2.21 1.54 2.41 ;
      RECT 1.25 0.95 1.54 1.15 ;
      RECT 0.21 2.21 3.08 2.41 ;
      RECT 0.21 0.95 3.075 1.15 ;
  END
END udpix_ebufn_2

END LIBRARY
