# A small LEF abstract written for the datasheet tests, in the form Magic writes
VERSION 5.7 ;
MACRO small
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 100.000 BY 50.000 ;
  PIN vdd
    PORT
      LAYER TopMetal1 ;
        RECT 95.000 0.000 100.000 50.000 ;
    END
  END vdd
  PIN vss
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 0.000 5.000 50.000 ;
    END
  END vss
  PIN in
    PORT
      LAYER Metal5 ;
        RECT 40.100 0.000 40.400 12.000 ;
    END
  END in
  PIN out
    PORT
      LAYER Metal5 ;
        RECT 60.000 49.400 60.300 50.000 ;
    END
  END out
  OBS
      LAYER Metal5 ;
        RECT 10.000 10.000 90.000 40.000 ;
  END
END small
END LIBRARY
