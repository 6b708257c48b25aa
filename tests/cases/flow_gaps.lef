# Row cell sizes as in build/lef, for tests/test_flow_gaps.py.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nelo_tap
  CLASS CORE ;
  SIZE 1.440 BY 5.040 ;
  SITE nelo_site ;
END nelo_tap

MACRO nelo_inv_1
  CLASS CORE ;
  SIZE 1.440 BY 5.040 ;
  SITE nelo_site ;
END nelo_inv_1

MACRO nelo_nand2_1
  CLASS CORE ;
  SIZE 2.400 BY 5.040 ;
  SITE nelo_site ;
END nelo_nand2_1

MACRO nelo_inv_lc_1
  CLASS CORE ;
  SIZE 3.360 BY 5.040 ;
  SITE nelo_site ;
END nelo_inv_lc_1

MACRO nelo_buf_2
  CLASS CORE ;
  SIZE 3.360 BY 5.040 ;
  SITE nelo_site ;
END nelo_buf_2

MACRO nelo_nand2_lc_1
  CLASS CORE ;
  SIZE 4.320 BY 5.040 ;
  SITE nelo_site ;
END nelo_nand2_lc_1

MACRO nelo_dlhq_1
  CLASS CORE ;
  SIZE 11.040 BY 5.040 ;
  SITE nelo_site ;
END nelo_dlhq_1

MACRO nelo_fill_1
  CLASS CORE ;
  SIZE 0.480 BY 5.040 ;
  SITE nelo_site ;
END nelo_fill_1

MACRO nelo_fill_2
  CLASS CORE ;
  SIZE 0.960 BY 5.040 ;
  SITE nelo_site ;
END nelo_fill_2

MACRO nelo_fill_4
  CLASS CORE ;
  SIZE 1.920 BY 5.040 ;
  SITE nelo_site ;
END nelo_fill_4

END LIBRARY
