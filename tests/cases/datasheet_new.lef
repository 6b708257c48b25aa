# ----------------------------------------------------------------------------
# datasheet_new.lef    sizes of the buffer, ties and a filler
# ----------------------------------------------------------------------------
VERSION 5.8 ;

MACRO nelo_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 3.360 BY 5.040 ;
  SITE nelo_site ;
END nelo_buf_2

MACRO nelo_tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  SIZE 2.400 BY 5.040 ;
  SITE nelo_site ;
END nelo_tiehi

MACRO nelo_tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  SIZE 2.400 BY 5.040 ;
  SITE nelo_site ;
END nelo_tielo

MACRO nelo_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  SIZE 0.960 BY 5.040 ;
  SITE nelo_site ;
END nelo_fill_2

END LIBRARY
