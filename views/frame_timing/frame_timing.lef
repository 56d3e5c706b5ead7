VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO frame_timing
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN frame_timing 0.000 0.000 ;
  SIZE 85.310 BY 103.660 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 102.760 85.310 103.660 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 85.310 0.900 ;
    END
  END VSS
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met2 ;
        RECT 5.430 103.260 5.690 103.660 ;
    END
  END CLK
  PIN RESET
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 26.240 103.260 26.500 103.660 ;
    END
  END RESET
  PIN S1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 79.650 103.260 79.910 103.660 ;
    END
  END S1
  PIN S2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 80.050 103.260 80.310 103.660 ;
    END
  END S2
  PIN S3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 80.450 103.260 80.710 103.660 ;
    END
  END S3
  PIN S4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 80.850 103.260 81.110 103.660 ;
    END
  END S4
  PIN S5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 81.250 103.260 81.510 103.660 ;
    END
  END S5
  PIN S6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 81.650 103.260 81.910 103.660 ;
    END
  END S6
  PIN S7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 82.050 103.260 82.310 103.660 ;
    END
  END S7
  PIN SELA
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 82.450 103.260 82.710 103.660 ;
    END
  END SELA
  PIN SELB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 82.850 103.260 83.110 103.660 ;
    END
  END SELB
  PIN AVGA
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 83.250 103.260 83.510 103.660 ;
    END
  END AVGA
  PIN AVGB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 83.650 103.260 83.910 103.660 ;
    END
  END AVGB
  PIN RSTA
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 84.050 103.260 84.310 103.660 ;
    END
  END RSTA
  PIN RSTB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 61.435 103.260 61.695 103.660 ;
    END
  END RSTB
  PIN CMPCLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 79.250 103.260 79.510 103.660 ;
    END
  END CMPCLK
  OBS
    LAYER li1 ;
      RECT 6.275 1.100 78.620 99.390 ;
    LAYER met1 ;
      RECT 0.000 0.000 85.310 103.660 ;
    LAYER met2 ;
      RECT 0.230 0.000 85.110 103.660 ;
  END
END frame_timing
END LIBRARY
