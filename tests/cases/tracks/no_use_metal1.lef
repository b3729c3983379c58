# Fails: pin A with no USE is a signal pin, and it is on Metal1.
VERSION 5.8 ;

MACRO case
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.14 1.34 0.34 2.06 ;
    END
  END A
END case

END LIBRARY
