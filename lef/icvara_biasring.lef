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
  SIZE 50.88 BY 45.36 ;
  PIN CODE[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  18.52 0 18.92 0.4 ;
    END
  END CODE[0]
  PIN CODE[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  24.28 0 24.68 0.4 ;
    END
  END CODE[1]
  PIN CODE[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  31 0 31.4 0.4 ;
    END
  END CODE[2]
  PIN CODE[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  36.76 0 37.16 0.4 ;
    END
  END CODE[3]
  PIN CODE[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  43.48 0 43.88 0.4 ;
    END
  END CODE[4]
  PIN CODE[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  43.96 44.96 44.36 45.36 ;
    END
  END CODE[5]
  PIN CODE[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  37.24 44.96 37.64 45.36 ;
    END
  END CODE[6]
  PIN CODE[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  31.48 44.96 31.88 45.36 ;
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
        RECT  48.28 3.56 48.68 15.34 ;
        RECT  2 22.46 2.8 38.02 ;
        RECT  48.28 22.46 48.68 38.02 ;
        RECT  2 3.56 2.8 15.34 ;
        RECT  39.52 45.16 40.32 45.36 ;
        RECT  39.52 0 40.32 0.2 ;
        RECT  39.52 0 40.32 45.36 ;
        RECT  25.12 45.16 25.92 45.36 ;
        RECT  25.12 0 25.92 0.2 ;
        RECT  25.12 0 25.92 45.36 ;
        RECT  10.72 45.16 11.52 45.36 ;
        RECT  10.72 0 11.52 0.2 ;
        RECT  10.72 0 11.52 45.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT  37.12 45.16 37.92 45.36 ;
        RECT  37.12 0 37.92 0.2 ;
        RECT  37.12 0 37.92 45.36 ;
        RECT  22.72 45.16 23.52 45.36 ;
        RECT  22.72 0 23.52 0.2 ;
        RECT  22.72 0 23.52 45.36 ;
        RECT  8.32 45.16 9.12 45.36 ;
        RECT  8.32 0 9.12 0.2 ;
        RECT  8.32 0 9.12 45.36 ;
    END
  END VSS
  OBS
    LAYER GatPoly ;
     RECT  0 0 48.96 45.36 ;
    LAYER Metal1 ;
     RECT  0 0 48.96 45.36 ;
    LAYER Metal2 ;
     RECT  0 0 48.96 45.36 ;
    LAYER Metal3 ;
     RECT  0 0 48.96 45.36 ;
    LAYER Metal4 ;
     RECT  0 0 48.96 45.36 ;
  END
END icvara_biasring
END LIBRARY
