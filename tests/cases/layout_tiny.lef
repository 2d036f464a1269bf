VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

PROPERTYDEFINITIONS
  LAYER LEF58_TYPE STRING ;
END PROPERTYDEFINITIONS

LAYER M1
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.036 ;
  WIDTH 0.018 ; # minimum width
  SPACINGTABLE
    PARALLELRUNLENGTH 0.000
    WIDTH 0.000 0.018 ;
END M1

LAYER V1
  TYPE CUT ;
  WIDTH 0.018 ;
END V1

LAYER M2
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.048 ;
  WIDTH 0.024 ;
END M2

VIA VIA12 DEFAULT
  LAYER M1 ;
    RECT -0.009 -0.012 0.009 0.012 ;
  LAYER V1 ;
    RECT -0.009 -0.009 0.009 0.009 ;
  LAYER M2 ;
    RECT -0.012 -0.012 0.012 0.012 ;
END VIA12

SITE coresite
  CLASS CORE ;
  SIZE 0.054 BY 0.270 ;
END coresite

MACRO INVx1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.162 BY 0.270 ;
  SITE coresite ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER M1 ;
        RECT 0.045 0.054 0.063 0.216 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    PORT
      LAYER M1 ;
        RECT 0.117 0.054 0.135 0.216 ;
    END
  END Y
  OBS
    LAYER M1 ;
      RECT 0.0 0.0 0.162 0.018 ;
  END
END INVx1

MACRO FILLx1
  CLASS CORE SPACER ;
  SIZE 0.054 BY 0.270 ;
  SITE coresite ;
END FILLx1

END LIBRARY
