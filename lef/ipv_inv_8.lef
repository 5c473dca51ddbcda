# Written by python -m cells.lef from build/gds/ipv_inv_8.gds; do not edit.

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ipv_inv_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ipv_inv_8 0 0 ;
  SIZE 4.32 BY 5.04 ;
  SYMMETRY X Y ;
  SITE IpvaneSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 1.9292 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.755 1.8 0.755 2.415 0.5 2.415 0.5 3.03 0.76 3.03 0.76 2.625 1.015 2.625 1.015 1.8 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.9966 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        POLYGON 1.265 0.55 1.265 2.05 2.03 2.05 2.03 2.81 1.01 2.81 1.01 4.59 1.27 4.59 1.27 3.06 2.03 3.06 2.03 4.59 2.29 4.59 2.29 3.06 3.05 3.06 3.05 4.59 3.31 4.59 3.31 2.81 2.29 2.81 2.29 2.05 3.565 2.05 3.565 0.55 3.305 0.55 3.305 1.79 2.545 1.79 2.545 0.55 2.285 0.55 2.285 1.79 1.525 1.79 1.525 0.55 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 4.32 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.755 0.22 1.015 1.59 ;
      RECT 1.775 0.22 2.035 1.59 ;
      RECT 2.795 0.22 3.055 1.59 ;
      RECT 0.295 0.22 0.455 1.9 ;
      RECT 3.865 0.22 4.025 1.9 ;
      RECT 0.5 3.24 0.76 4.82 ;
      RECT 1.52 3.24 1.78 4.82 ;
      RECT 2.54 3.24 2.8 4.82 ;
      RECT 3.56 3.24 3.82 4.82 ;
  END
END ipv_inv_8

END LIBRARY
