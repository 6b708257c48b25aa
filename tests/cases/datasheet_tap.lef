# ----------------------------------------------------------------------------
# datasheet_tap.lef    size of nelo_tap for the datasheet tests
# ----------------------------------------------------------------------------
VERSION 5.8 ;

MACRO nelo_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  SIZE 1.440 BY 5.040 ;
  SITE nelo_site ;
END nelo_tap

END LIBRARY
