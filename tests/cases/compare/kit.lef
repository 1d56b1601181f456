VERSION 5.8 ;

MACRO sg13g2_inv_16
  CLASS CORE ;
  SIZE 7.2 BY 3.78 ;
END sg13g2_inv_16

MACRO sg13g2_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
END sg13g2_inv_1

MACRO sg13g2_inv_2
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
END sg13g2_inv_2

MACRO sg13g2_xnor2_1
  CLASS CORE ;
  SIZE 3.84 BY 3.78 ;
END sg13g2_xnor2_1

MACRO sg13g2_dlhq_1
  CLASS CORE ;
  SIZE 8.16 BY 3.78 ;
END sg13g2_dlhq_1

MACRO sg13g2_mux2_1
  CLASS CORE ;
  SIZE 3.36 BY 3.78 ;
END sg13g2_mux2_1

MACRO sg13g2_mux4_1
  CLASS CORE ;
  SIZE 10.08 BY 3.78 ;
END sg13g2_mux4_1

END LIBRARY
