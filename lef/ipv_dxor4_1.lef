# Written by python -m cells.lef from build/gds/ipv_dxor4_1.gds; do not edit.

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

PROPERTYDEFINITIONS
  PIN DIFFPAIR STRING ;
END PROPERTYDEFINITIONS

MACRO ipv_dxor4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ipv_dxor4_1 0 0 ;
  SIZE 15.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE IpvaneSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 1.66 1.305 2.245 ;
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
        RECT 4.455 1.05 4.665 1.48 ;
    END
    PROPERTY DIFFPAIR "A" ;
  END AB
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.455 1.66 4.665 2.245 ;
    END
    PROPERTY DIFFPAIR "BB" ;
  END B
  PIN BB
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.335 1.05 7.545 1.48 ;
    END
    PROPERTY DIFFPAIR "B" ;
  END BB
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.335 1.66 7.545 2.245 ;
    END
    PROPERTY DIFFPAIR "CB" ;
  END C
  PIN CB
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.215 1.05 10.425 1.48 ;
    END
    PROPERTY DIFFPAIR "C" ;
  END CB
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.135 1.05 12.345 1.48 ;
    END
    PROPERTY DIFFPAIR "DB" ;
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.215 1.66 10.425 2.245 ;
    END
    PROPERTY DIFFPAIR "D" ;
  END DB
  PIN PC
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1742 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.69 4.095 12.785 4.305 ;
    END
  END PC
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4216 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0195 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.13 0.78 0.13 3.84 0.39 3.84 0.39 3.03 1.41 3.03 1.41 2.87 0.39 2.87 0.39 0.78 ;
    END
    PROPERTY DIFFPAIR "QB" ;
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4216 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0195 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        POLYGON 14.97 0.78 14.97 2.53 13.535 2.53 13.535 2.69 14.97 2.69 14.97 3.84 15.23 3.84 15.23 0.78 ;
    END
    PROPERTY DIFFPAIR "Q" ;
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 15.36 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 15.36 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 12.525 0.22 12.785 1.01 ;
      RECT 13.545 0.22 13.805 1.01 ;
      RECT 0.64 0.22 0.9 1.14 ;
      RECT 14.46 0.22 14.72 1.14 ;
      POLYGON 2.74 0.44 2.74 1.38 3 1.38 3 0.6 5.355 0.6 5.355 1.38 5.615 1.38 5.615 0.44 ;
      POLYGON 5.865 0.44 5.865 1.38 6.125 1.38 6.125 0.6 9.255 0.6 9.255 1.38 9.515 1.38 9.515 0.44 ;
      RECT 1.72 0.78 1.98 2.35 ;
      RECT 4.845 0.78 5.105 2.35 ;
      RECT 7.725 0.78 7.985 2.35 ;
      POLYGON 9.765 0.44 9.765 2.35 10.025 2.35 10.025 0.6 11.625 0.6 11.625 1.38 11.885 1.38 11.885 0.44 ;
      POLYGON 3.76 0.78 3.76 2.69 6.635 2.69 6.635 0.78 6.375 0.78 6.375 2.53 4.02 2.53 4.02 0.78 ;
      POLYGON 6.885 0.78 6.885 2.69 8.495 2.69 8.495 0.78 8.235 0.78 8.235 2.53 7.145 2.53 7.145 0.78 ;
      POLYGON 8.745 0.78 8.745 2.69 10.865 2.69 10.865 0.78 10.605 0.78 10.605 2.53 9.005 2.53 9.005 0.78 ;
      POLYGON 11.115 0.78 11.115 2.69 13.295 2.69 13.295 0.78 13.035 0.78 13.035 2.53 11.375 2.53 11.375 0.78 ;
      POLYGON 2.23 0.78 2.23 2.53 0.64 2.53 0.64 2.69 1.72 2.69 1.72 3.4 1.98 3.4 1.98 2.69 2.23 2.69 2.23 3.4 2.49 3.4 2.49 0.78 ;
      POLYGON 3.25 0.78 3.25 3.47 13.225 3.47 13.225 3.03 14.72 3.03 14.72 2.87 12.965 2.87 12.965 3.31 3.51 3.31 3.51 0.78 ;
      RECT 0.64 3.24 0.9 4.82 ;
      RECT 1.15 3.24 1.41 4.82 ;
      RECT 2.74 3.24 3 4.82 ;
      RECT 13.535 3.24 13.795 4.82 ;
      RECT 14.46 3.24 14.72 4.82 ;
  END
END ipv_dxor4_1

END LIBRARY
