VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
SITE core_site
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
END core_site
# a small block with its origin off the lower left corner
MACRO shifted
  CLASS BLOCK ;
  FOREIGN shifted ;
  ORIGIN 0.500 0.250 ;
  SIZE 10.000 BY 20.000 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.000 18.750 1.300 19.750 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 6.500 2.000 9.500 5.000 ;
    END
    PORT
      CLASS CORE ;
      LAYER TopMetal1 ;
        RECT MASK 1 6.500 -0.250 9.500 1.000 ;
      LAYER Metal5 ;
        RECT 4.000 3.000 5.000 4.000 ;
    END
  END VDD
  OBS
      LAYER Metal1 ;
        RECT -0.500 -0.250 9.500 19.750 ;
  END
END shifted
MACRO plain
  CLASS BLOCK ;
  FOREIGN plain ;
  SIZE 5.000 BY 5.000 ;
  PIN Y
    DIRECTION OUTPUT TRISTATE ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ; RECT 0.000 1.000 0.500 1.500 ;
    END
  END Y
END plain
END LIBRARY
