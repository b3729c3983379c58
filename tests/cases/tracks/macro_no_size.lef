# Cannot check: MACRO case has no SIZE, so its tracks have no bounds.
VERSION 5.8 ;

MACRO case
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.14 1.34 0.34 2.06 ;
    END
  END A
END case

END LIBRARY
