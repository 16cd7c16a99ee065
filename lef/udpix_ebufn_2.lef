# made by udpixgen from cells/udpix_ebufn_2.spice and gen/cells/udpix_ebufn_2.cpp
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO udpix_ebufn_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN udpix_ebufn_2 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.12 1.035 2.28 2.5 ;
        RECT 2.05 0.5 2.21 1.2 ;
        RECT 1.875 1.01 2.59 1.22 ;
    END
  END Z
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.635 1.855 0.895 2.015 ;
        RECT 0.685 1.855 0.845 3.2 ;
        RECT 0.365 3.015 0.845 3.225 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.39 1.72 4.65 1.88 ;
        RECT 4.44 1.715 4.6 1.88 ;
        RECT 4.16 1.69 4.64 1.9 ;
    END
  END TE_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.025 3.02 1.185 3.78 ;
        RECT 3.28 3.02 3.44 3.78 ;
        RECT 4.33 2.48 4.49 3.78 ;
        RECT 0 3.56 5.28 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1 0 1.16 0.76 ;
        RECT 3.31 0 3.47 0.76 ;
        RECT 4.84 0 5 0.76 ;
        RECT 0 -0.22 5.28 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.28 2.27 0.44 2.835 ;
      RECT 0.215 2.245 0.505 2.455 ;
      RECT 0.28 0.5 0.44 2.43 ;
      RECT 0.215 2.245 0.505 2.455 ;
      RECT 1.665 1.85 1.925 2.01 ;
      RECT 1.715 1.85 1.875 2.43 ;
      RECT 1.65 2.245 1.94 2.455 ;
      RECT 2.475 1.865 2.735 2.025 ;
      RECT 2.525 1.865 2.685 2.43 ;
      RECT 2.46 2.245 2.75 2.455 ;
      RECT 4.84 0.965 5 3.28 ;
      RECT 4.775 0.94 5.065 1.15 ;
      RECT 4.33 0.5 4.49 1.125 ;
      RECT 4.265 0.94 4.555 1.15 ;
      RECT 3.365 1.375 3.625 1.535 ;
      RECT 3.415 0.965 3.575 1.535 ;
      RECT 3.35 0.94 3.64 1.15 ;
      RECT 1.28 1.37 1.54 1.53 ;
      RECT 1.33 0.965 1.49 1.53 ;
      RECT 1.265 0.94 1.555 1.15 ;
      RECT 2.845 1.385 3.105 1.545 ;
      RECT 2.895 0.965 3.055 1.545 ;
      RECT 2.83 0.94 3.12 1.15 ;
      RECT 3.82 2.48 3.98 3.28 ;
      RECT 3.82 0.5 3.98 2.84 ;
      RECT 1.18 1.9 1.44 2.06 ;
      RECT 1.23 1.9 1.39 2.84 ;
      RECT 2.965 1.865 3.225 2.025 ;
      RECT 3.015 1.865 3.175 2.84 ;
      RECT 1.035 2.68 4.09 2.84 ;
    LAYER Metal2 ;
      RECT 0.215 2.25 0.505 2.45 ;
      RECT 4.775 0.945 5.065 1.145 ;
      RECT 0.215 2.25 0.505 2.45 ;
      RECT 4.265 0.945 4.555 1.145 ;
      RECT 3.35 0.945 3.64 1.145 ;
      RECT 1.265 0.945 1.555 1.145 ;
      RECT 1.65 2.25 1.94 2.45 ;
      RECT 2.46 2.25 2.75 2.45 ;
      RECT 2.83 0.945 3.12 1.145 ;
      RECT 0.215 2.25 3.99 2.45 ;
      RECT 0.96 0.945 5.065 1.145 ;
  END
END udpix_ebufn_2

END LIBRARY
