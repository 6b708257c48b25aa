# ----------------------------------------------------------------------------
# nelo_dlhq_1.lef    size of nelo_dlhq_1 for the datasheet tests
# ----------------------------------------------------------------------------
VERSION 5.8 ;

MACRO nelo_dlhq_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 11.040 BY 5.040 ;
  SITE nelo_site ;
END nelo_dlhq_1

END LIBRARY
