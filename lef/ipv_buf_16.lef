# Written by python -m cells.lef from build/gds/ipv_buf_16.gds; do not edit.

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ipv_buf_16
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ipv_buf_16 0 0 ;
  SIZE 10.56 BY 5.04 ;
  SYMMETRY X Y ;
  SITE IpvaneSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 1.4508 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.77 1.73 0.77 2.415 0.26 2.415 0.26 3.03 0.52 3.03 0.52 2.625 1.03 2.625 1.03 1.73 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 5.8338 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        POLYGON 5.285 0.55 5.285 2.18 7.31 2.18 7.31 2.81 4.52 2.81 4.52 4.59 4.78 4.59 4.78 3.06 5.54 3.06 5.54 4.59 5.8 4.59 5.8 3.06 6.56 3.06 6.56 4.59 6.82 4.59 6.82 3.06 7.58 3.06 7.58 4.59 7.84 4.59 7.84 3.06 8.6 3.06 8.6 4.59 8.86 4.59 8.86 3.06 9.62 3.06 9.62 4.59 9.88 4.59 9.88 2.81 7.57 2.81 7.57 2.18 9.625 2.18 9.625 0.55 9.365 0.55 9.365 1.92 8.605 1.92 8.605 0.55 8.345 0.55 8.345 1.92 7.585 1.92 7.585 0.55 7.325 0.55 7.325 1.92 6.565 1.92 6.565 0.55 6.305 0.55 6.305 1.92 5.545 1.92 5.545 0.55 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 10.56 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.56 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.77 0.22 1.03 1.52 ;
      RECT 1.79 0.22 2.05 1.52 ;
      RECT 2.81 0.22 3.07 1.52 ;
      RECT 4.775 0.22 5.035 1.72 ;
      RECT 5.795 0.22 6.055 1.72 ;
      RECT 6.815 0.22 7.075 1.72 ;
      RECT 7.835 0.22 8.095 1.72 ;
      RECT 8.855 0.22 9.115 1.72 ;
      RECT 0.31 0.22 0.47 1.9 ;
      RECT 3.37 0.22 3.53 1.9 ;
      RECT 4.315 0.22 4.475 1.9 ;
      RECT 9.925 0.22 10.085 1.9 ;
      POLYGON 1.28 0.55 1.28 1.98 1.55 1.98 1.55 2.81 0.77 2.81 0.77 4.22 1.03 4.22 1.03 3.06 1.79 3.06 1.79 4.22 2.05 4.22 2.05 3.06 2.81 3.06 2.81 4.22 3.07 4.22 3.07 2.81 1.81 2.81 1.81 2.625 4.01 2.625 4.01 3.03 4.27 3.03 4.27 2.625 5.035 2.625 5.035 1.93 4.775 1.93 4.775 2.415 1.81 2.415 1.81 1.98 2.56 1.98 2.56 0.55 2.3 0.55 2.3 1.72 1.54 1.72 1.54 0.55 ;
      RECT 0.26 3.24 0.52 4.82 ;
      RECT 1.28 3.24 1.54 4.82 ;
      RECT 2.3 3.24 2.56 4.82 ;
      RECT 3.32 3.24 3.58 4.82 ;
      RECT 4.01 3.24 4.27 4.82 ;
      RECT 5.03 3.24 5.29 4.82 ;
      RECT 6.05 3.24 6.31 4.82 ;
      RECT 7.07 3.24 7.33 4.82 ;
      RECT 8.09 3.24 8.35 4.82 ;
      RECT 9.11 3.24 9.37 4.82 ;
      RECT 10.13 3.24 10.39 4.82 ;
  END
END ipv_buf_16

END LIBRARY
