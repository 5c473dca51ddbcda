# Written by python -m cells.lef from build/gds/ipv_dbuf_2.gds; do not edit.

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

PROPERTYDEFINITIONS
  PIN DIFFPAIR STRING ;
END PROPERTYDEFINITIONS

MACRO ipv_dbuf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ipv_dbuf_2 0 0 ;
  SIZE 4.8 BY 5.04 ;
  SYMMETRY X Y ;
  SITE IpvaneSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        POLYGON 1.095 1.33 1.095 1.825 1.305 1.825 1.305 1.59 1.6 1.59 1.6 1.33 ;
    END
    PROPERTY DIFFPAIR "AB" ;
  END A
  PIN AB
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        POLYGON 3.2 1.33 3.2 1.59 3.495 1.59 3.495 1.825 3.705 1.825 3.705 1.33 ;
    END
    PROPERTY DIFFPAIR "A" ;
  END AB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7068 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.74 0.55 0.74 1.535 0.615 1.535 0.615 1.825 0.74 1.825 0.74 3.405 0.64 3.405 0.64 4.385 0.9 4.385 0.9 1.15 1 1.15 1 0.55 ;
    END
    PROPERTY DIFFPAIR "QB" ;
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7068 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        POLYGON 3.8 0.55 3.8 1.15 3.9 1.15 3.9 4.385 4.16 4.385 4.16 3.405 4.06 3.405 4.06 1.825 4.185 1.825 4.185 1.535 4.06 1.535 4.06 0.55 ;
    END
    PROPERTY DIFFPAIR "Q" ;
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 4.8 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.23 0.22 0.49 1.15 ;
      RECT 1.25 0.22 1.51 1.15 ;
      RECT 2.27 0.22 2.53 1.15 ;
      RECT 3.29 0.22 3.55 1.15 ;
      RECT 4.31 0.22 4.57 1.15 ;
      RECT 1.34 2.005 1.5 3.225 ;
      RECT 2.065 2.485 2.735 3.225 ;
      RECT 3.3 2.005 3.46 3.225 ;
      POLYGON 1.76 0.55 1.76 1.15 1.78 1.15 1.78 1.77 1.725 1.77 1.725 3.565 1.76 3.565 1.76 4.005 2.02 4.005 2.02 3.405 1.885 3.405 1.885 1.93 1.94 1.93 1.94 1.15 2.02 1.15 2.02 0.55 ;
      POLYGON 2.78 0.55 2.78 1.15 2.86 1.15 2.86 1.93 2.915 1.93 2.915 3.405 2.78 3.405 2.78 4.005 3.04 4.005 3.04 3.565 3.075 3.565 3.075 1.77 3.02 1.77 3.02 1.15 3.04 1.15 3.04 0.55 ;
      RECT 0.13 3.405 0.39 4.82 ;
      RECT 1.15 3.405 1.41 4.82 ;
      RECT 2.27 3.405 2.53 4.82 ;
      RECT 3.39 3.405 3.65 4.82 ;
      RECT 4.41 3.405 4.67 4.82 ;
  END
END ipv_dbuf_2

END LIBRARY
