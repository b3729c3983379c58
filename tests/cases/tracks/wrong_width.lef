# Fails: signal pin A centred on track k = 0 (x 0.24 um) but 0.22 um wide, not the Metal2 width.
VERSION 5.8 ;

MACRO case
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.13 1.34 0.35 2.06 ;
    END
  END A
END case

END LIBRARY
