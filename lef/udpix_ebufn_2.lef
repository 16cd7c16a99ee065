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
    ANTENNADIFFAREA 0.7176 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.135 0.945 2.295 3.28 ;
        RECT 2.13 0.5 2.29 1.2 ;
        RECT 2.08 0.92 2.58 1.13 ;
    END
  END Z
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.62 1.885 0.88 2.045 ;
        RECT 0.67 1.885 0.83 3.105 ;
        RECT 0.365 2.92 0.85 3.13 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.375 1.19 4.635 1.35 ;
        RECT 4.425 1.02 4.585 1.35 ;
        RECT 4.08 0.995 4.59 1.205 ;
    END
  END TE_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.03 2.625 1.19 3.78 ;
        RECT 3.225 2.22 3.385 3.78 ;
        RECT 4.25 2.625 4.41 3.78 ;
        RECT 0 3.56 5.28 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 0 0.975 0.76 ;
        RECT 3.225 0 3.385 1.2 ;
        RECT 4.25 0 4.41 0.815 ;
        RECT 0 -0.22 5.28 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.28 0.94 0.44 2.74 ;
      RECT 0.28 0.5 0.44 1.1 ;
      RECT 1.675 1.375 1.935 1.535 ;
      RECT 1.725 0.94 1.885 1.535 ;
      RECT 0.275 0.94 1.9 1.1 ;
      RECT 4.83 2.26 4.99 3.28 ;
      RECT 4.765 2.235 5.055 2.445 ;
      RECT 4.83 0.5 4.99 2.42 ;
      RECT 4.765 2.235 5.055 2.445 ;
      RECT 4.09 1.715 4.35 1.875 ;
      RECT 4.14 1.715 4.3 2.42 ;
      RECT 4.075 2.235 4.365 2.445 ;
      RECT 1.025 1.38 1.285 1.54 ;
      RECT 1.075 1.38 1.235 2.42 ;
      RECT 1.01 2.235 1.3 2.445 ;
      RECT 3.735 2.48 3.895 3.28 ;
      RECT 3.67 2.645 3.96 2.855 ;
      RECT 3.735 0.5 3.895 2.83 ;
      RECT 3.67 2.645 3.96 2.855 ;
      RECT 2.77 1.72 3.03 1.88 ;
      RECT 2.82 1.72 2.98 2.83 ;
      RECT 2.755 2.645 3.045 2.855 ;
      RECT 1.43 1.895 1.69 2.055 ;
      RECT 1.48 1.895 1.64 2.83 ;
      RECT 1.415 2.645 1.705 2.855 ;
    LAYER Metal2 ;
      RECT 3.67 2.65 3.96 2.85 ;
      RECT 4.765 2.24 5.055 2.44 ;
      RECT 3.67 2.65 3.96 2.85 ;
      RECT 4.765 2.24 5.055 2.44 ;
      RECT 4.075 2.24 4.365 2.44 ;
      RECT 2.755 2.65 3.045 2.85 ;
      RECT 1.415 2.65 1.705 2.85 ;
      RECT 1.01 2.24 1.3 2.44 ;
      RECT 1.005 2.24 5.06 2.44 ;
      RECT 1.005 2.65 5.055 2.85 ;
  END
END udpix_ebufn_2

END LIBRARY
