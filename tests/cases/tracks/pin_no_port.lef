# Cannot check: pin A has no PORT shapes.
VERSION 5.8 ;

MACRO case
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
END case

END LIBRARY
