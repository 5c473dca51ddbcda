# Written by python -m cells.lef from build/gds/ipv_inv_8.gds; do not edit.

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ipv_inv_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ipv_inv_8 0 0 ;
  SIZE 4.8 BY 5.04 ;
  SYMMETRY X Y ;
  SITE IpvaneSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.995 1.8 0.995 2.415 0.23 2.415 0.23 3.2 0.49 3.2 0.49 2.625 1.255 2.625 1.255 1.8 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 1.505 0.55 1.505 2.05 2.51 2.05 2.51 2.98 0.74 2.98 0.74 4.39 1 4.39 1 3.23 1.76 3.23 1.76 4.39 2.02 4.39 2.02 3.23 2.78 3.23 2.78 4.39 3.04 4.39 3.04 3.23 3.8 3.23 3.8 4.39 4.06 4.39 4.06 2.98 2.77 2.98 2.77 2.05 3.805 2.05 3.805 0.55 3.545 0.55 3.545 1.79 2.785 1.79 2.785 0.55 2.525 0.55 2.525 1.79 1.765 1.79 1.765 0.55 ;
    END
  END Y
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
      RECT 0.995 0.22 1.255 1.59 ;
      RECT 2.015 0.22 2.275 1.59 ;
      RECT 3.035 0.22 3.295 1.59 ;
      RECT 0.535 0.22 0.695 1.9 ;
      RECT 4.105 0.22 4.265 1.9 ;
      RECT 0.23 3.41 0.49 4.82 ;
      RECT 1.25 3.41 1.51 4.82 ;
      RECT 2.27 3.41 2.53 4.82 ;
      RECT 3.29 3.41 3.55 4.82 ;
      RECT 4.31 3.41 4.57 4.82 ;
  END
END ipv_inv_8

END LIBRARY
