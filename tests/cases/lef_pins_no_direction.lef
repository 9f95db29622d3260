VERSION 5.7 ;
MACRO bare
  CLASS BLOCK ;
  SIZE 10.000 BY 20.000 ;
  PIN VIN
    PORT
      LAYER TopMetal1 ;
        RECT 7.000 1.000 10.000 4.000 ;
    END
  END VIN
END bare
END LIBRARY
