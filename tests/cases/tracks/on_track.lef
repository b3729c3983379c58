# Passes: signal pin A exactly on Metal2 track k = 0 (centre x 0.24 um, 0.2 um wide), the limit of off_track_5nm.lef.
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
        RECT 0.14 1.34 0.34 2.06 ;
    END
  END A
END case

END LIBRARY
