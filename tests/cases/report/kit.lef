# Report case kit LEF: three macros with the kit's sizes, the one after the other

VERSION 5.7 ;

MACRO sg13g2_buf_1
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
END sg13g2_buf_1

MACRO sg13g2_buf_2
  CLASS CORE ;
  SIZE 2.4 BY 3.78 ;
END sg13g2_buf_2

MACRO sg13g2_xor2_1
  CLASS CORE ;
  SIZE 3.84 BY 3.78 ;
END sg13g2_xor2_1

END LIBRARY
