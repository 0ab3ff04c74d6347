# icvara_biasring.lef : written by OpenROAD from block/icvara_biasring.tcl (make views)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS

MACRO icvara_biasring
  FOREIGN icvara_biasring 0 0 ;
  CLASS BLOCK ;
  SIZE 18.24 BY 45.36 ;
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  17.84 32.14 18.24 32.54 ;
    END
  END OUT
  PIN VBN
    DIRECTION INPUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT  3.4 0 3.8 0.4 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT  4.2 0 4.6 0.4 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT  15.64 3.56 16.04 15.34 ;
        RECT  2 22.46 2.8 38.02 ;
        RECT  15.64 22.46 16.04 38.02 ;
        RECT  2 3.56 2.8 15.34 ;
        RECT  9.44 45.16 10.24 45.36 ;
        RECT  9.44 0 10.24 0.2 ;
        RECT  9.44 0 10.24 45.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT  7.04 45.16 7.84 45.36 ;
        RECT  7.04 0 7.84 0.2 ;
        RECT  7.04 0 7.84 45.36 ;
    END
  END VSS
  OBS
    LAYER GatPoly ;
     RECT  1.92 0 18.24 45.36 ;
    LAYER Metal1 ;
     RECT  1.92 0 18.24 45.36 ;
    LAYER Metal2 ;
     RECT  1.92 0 18.24 45.36 ;
    LAYER Metal3 ;
     RECT  1.92 0 18.24 45.36 ;
    LAYER Metal4 ;
     RECT  1.92 0 18.24 45.36 ;
  END
END icvara_biasring
END LIBRARY
