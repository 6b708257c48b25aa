# ----------------------------------------------------------------------------
# datasheet_inv_lc_1.lef    size of nelo_inv_lc_1 for the datasheet tests
# ----------------------------------------------------------------------------
VERSION 5.8 ;

MACRO nelo_inv_lc_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.400 BY 5.040 ;
  SITE nelo_site ;
END nelo_inv_lc_1

END LIBRARY
