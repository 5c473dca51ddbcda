# Written by python -m cells.lef from build/gds/ipv_buf_16.gds; do not edit.

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ipv_buf_16
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ipv_buf_16 0 0 ;
  SIZE 12 BY 5.04 ;
  SYMMETRY X Y ;
  SITE IpvaneSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.77 1.73 0.77 2.415 0.26 2.415 0.26 3.2 0.52 3.2 0.52 2.625 1.03 2.625 1.03 1.73 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 5.75 0.55 5.75 2.05 7.79 2.05 7.79 2.98 4.475 2.98 4.475 4.46 4.735 4.46 4.735 3.23 5.495 3.23 5.495 4.46 5.755 4.46 5.755 3.23 6.515 3.23 6.515 4.46 6.775 4.46 6.775 3.23 7.535 3.23 7.535 4.46 7.795 4.46 7.795 3.23 8.555 3.23 8.555 4.46 8.815 4.46 8.815 3.23 9.575 3.23 9.575 4.46 9.835 4.46 9.835 3.23 10.595 3.23 10.595 4.46 10.855 4.46 10.855 3.23 11.615 3.23 11.615 4.46 11.875 4.46 11.875 2.98 8.05 2.98 8.05 2.05 10.09 2.05 10.09 0.55 9.83 0.55 9.83 1.79 9.07 1.79 9.07 0.55 8.81 0.55 8.81 1.79 8.05 1.79 8.05 0.55 7.79 0.55 7.79 1.79 7.03 1.79 7.03 0.55 6.77 0.55 6.77 1.79 6.01 1.79 6.01 0.55 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 12 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.77 0.22 1.03 1.52 ;
      RECT 1.79 0.22 2.05 1.52 ;
      RECT 2.81 0.22 3.07 1.52 ;
      RECT 5.24 0.22 5.5 1.59 ;
      RECT 6.26 0.22 6.52 1.59 ;
      RECT 7.28 0.22 7.54 1.59 ;
      RECT 8.3 0.22 8.56 1.59 ;
      RECT 9.32 0.22 9.58 1.59 ;
      RECT 10.34 0.22 10.6 1.59 ;
      RECT 0.31 0.22 0.47 1.9 ;
      RECT 3.37 0.22 3.53 1.9 ;
      RECT 4.78 0.22 4.94 1.9 ;
      RECT 10.9 0.22 11.06 1.9 ;
      POLYGON 1.28 0.55 1.28 1.98 1.55 1.98 1.55 2.98 0.77 2.98 0.77 4.39 1.03 4.39 1.03 3.23 1.79 3.23 1.79 4.39 2.05 4.39 2.05 3.23 2.81 3.23 2.81 4.39 3.07 4.39 3.07 2.98 1.81 2.98 1.81 2.625 3.965 2.625 3.965 3.2 4.225 3.2 4.225 2.625 5.5 2.625 5.5 1.8 5.24 1.8 5.24 2.415 1.81 2.415 1.81 1.98 2.56 1.98 2.56 0.55 2.3 0.55 2.3 1.72 1.54 1.72 1.54 0.55 ;
      RECT 0.26 3.41 0.52 4.82 ;
      RECT 1.28 3.41 1.54 4.82 ;
      RECT 2.3 3.41 2.56 4.82 ;
      RECT 3.32 3.41 3.58 4.82 ;
      RECT 3.965 3.41 4.225 4.82 ;
      RECT 4.985 3.41 5.245 4.82 ;
      RECT 6.005 3.41 6.265 4.82 ;
      RECT 7.025 3.41 7.285 4.82 ;
      RECT 8.045 3.41 8.305 4.82 ;
      RECT 9.065 3.41 9.325 4.82 ;
      RECT 10.085 3.41 10.345 4.82 ;
      RECT 11.105 3.41 11.365 4.82 ;
  END
END ipv_buf_16

END LIBRARY
