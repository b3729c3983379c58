# Cannot check: the RECT line of pin A has three numbers.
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
        RECT 0.14 1.34 0.34 ;
    END
  END A
END case

END LIBRARY
