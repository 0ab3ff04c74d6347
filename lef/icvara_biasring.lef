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
  SIZE 18.72 BY 45.36 ;
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  0 14.92 0.4 15.32 ;
    END
  END EN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  18.32 32.14 18.72 32.54 ;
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
        RECT  16.12 3.56 16.52 15.34 ;
        RECT  2 22.46 2.8 38.02 ;
        RECT  16.12 22.46 16.52 38.02 ;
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
     RECT  0 0 18.72 45.36 ;
    LAYER Metal1 ;
     RECT  0 0 18.72 45.36 ;
    LAYER Metal2 ;
     RECT  0 0 18.72 45.36 ;
    LAYER Metal3 ;
     RECT  0 0 18.72 45.36 ;
    LAYER Metal4 ;
     RECT  0 0 18.72 45.36 ;
  END
END icvara_biasring
END LIBRARY
