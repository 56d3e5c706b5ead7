VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO lfsr_p4
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN lfsr_p4 0.000 0.000 ;
  SIZE 62.460 BY 23.440 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 22.540 62.460 23.440 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 62.460 0.900 ;
    END
  END VSS
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met2 ;
        RECT 1.830 23.040 2.090 23.440 ;
    END
  END CLK
  PIN RESET
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 16.490 23.040 16.750 23.440 ;
    END
  END RESET
  PIN BIT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 47.595 23.040 47.855 23.440 ;
    END
  END BIT
  PIN BITB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 56.575 23.040 56.835 23.440 ;
    END
  END BITB
  OBS
    LAYER li1 ;
      RECT 2.275 1.100 59.790 19.180 ;
    LAYER met1 ;
      RECT 0.000 0.000 62.460 23.440 ;
    LAYER met2 ;
      RECT 0.230 0.000 62.260 23.440 ;
  END
END lfsr_p4
END LIBRARY
