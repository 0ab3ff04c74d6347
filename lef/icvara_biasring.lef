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
  SIZE 66.72 BY 45.36 ;
  PIN CODE[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  19.48 0 19.88 0.4 ;
    END
  END CODE[0]
  PIN CODE[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  27.64 0 28.04 0.4 ;
    END
  END CODE[1]
  PIN CODE[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  35.8 0 36.2 0.4 ;
    END
  END CODE[2]
  PIN CODE[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  43.96 0 44.36 0.4 ;
    END
  END CODE[3]
  PIN CODE[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  52.12 0 52.52 0.4 ;
    END
  END CODE[4]
  PIN CODE[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  59.32 44.96 59.72 45.36 ;
    END
  END CODE[5]
  PIN CODE[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  51.16 44.96 51.56 45.36 ;
    END
  END CODE[6]
  PIN CODE[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  43 44.96 43.4 45.36 ;
    END
  END CODE[7]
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
        RECT  0 32.14 0.4 32.54 ;
    END
  END OUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT  64.12 3.56 64.52 15.34 ;
        RECT  2 22.46 2.8 38.02 ;
        RECT  64.12 22.46 64.52 38.02 ;
        RECT  2 3.56 2.8 15.34 ;
        RECT  57.04 45.16 57.84 45.36 ;
        RECT  57.04 0 57.84 0.2 ;
        RECT  57.04 0 57.84 45.36 ;
        RECT  39.28 45.16 40.08 45.36 ;
        RECT  39.28 0 40.08 0.2 ;
        RECT  39.28 0 40.08 45.36 ;
        RECT  21.52 45.16 22.32 45.36 ;
        RECT  21.52 0 22.32 0.2 ;
        RECT  21.52 0 22.32 45.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT  54.64 45.16 55.44 45.36 ;
        RECT  54.64 0 55.44 0.2 ;
        RECT  54.64 0 55.44 45.36 ;
        RECT  36.88 45.16 37.68 45.36 ;
        RECT  36.88 0 37.68 0.2 ;
        RECT  36.88 0 37.68 45.36 ;
        RECT  19.12 45.16 19.92 45.36 ;
        RECT  19.12 0 19.92 0.2 ;
        RECT  19.12 0 19.92 45.36 ;
    END
  END VSS
  OBS
    LAYER GatPoly ;
     RECT  0 0 64.8 45.36 ;
    LAYER Metal1 ;
     RECT  0 0 64.8 45.36 ;
    LAYER Metal2 ;
     RECT  0 0 64.8 45.36 ;
    LAYER Metal3 ;
     RECT  0 0 64.8 45.36 ;
    LAYER Metal4 ;
     RECT  0 0 64.8 45.36 ;
  END
END icvara_biasring
END LIBRARY
