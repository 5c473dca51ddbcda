# Written by python -m cells.lef from templates/ipvane_tall.toml; do not edit.

VERSION 5.7 ;

SITE IpvaneSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END IpvaneSite

END LIBRARY
