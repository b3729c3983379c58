# Fails: signal pin A on track k = 2 (x 1.2 um), outside SIZE 0.96 um wide.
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
        RECT 1.1 1.34 1.3 2.06 ;
    END
  END A
END case

END LIBRARY
