VERSION 5.7 ;
MACRO block
  CLASS BLOCK ;
  SIZE 10 BY 10 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER met2 ;
        RECT 1 0 1.4 1 ;
    END
  END A
  PIN VDD
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 3 0 4.6 10 ;
    END
  END VDD
  OBS
    LAYER li1 ;
      RECT 0 0 10 10 ;
    LAYER met4 ;
      RECT 5 0 10 10 ;
    LAYER met5 ;
      RECT 0 0 10 10 ;
  END
END block
END LIBRARY
