# Fails "off track": signal pin A 0.005 um right of Metal2 track k = 0 (centre x 0.245 um), just past the limit of on_track.lef.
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
        RECT 0.145 1.34 0.345 2.06 ;
    END
  END A
END case

END LIBRARY
