VERSION 5.7 ;
MACRO broken
  CLASS BLOCK ;
  SIZE 10.000 BY 20.000 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.000 18.750 1.3O0 19.750 ;
    END
  END A
END broken
END LIBRARY
