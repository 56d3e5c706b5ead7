VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO spine
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN spine 0.000 0.000 ;
  SIZE 35.420 BY 15.370 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 14.470 35.420 15.370 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 35.420 0.900 ;
    END
  END VSS
  PIN INP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 6.235 0.600 6.535 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 34.820 6.235 35.420 6.535 ;
    END
  END INN
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met2 ;
        RECT 17.560 0.000 17.860 0.600 ;
    END
  END CLK
  PIN OUTP
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 30.320 14.770 30.620 15.370 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 4.800 14.770 5.100 15.370 ;
    END
  END OUTN
  OBS
    LAYER li1 ;
      RECT 0.490 0.360 34.930 14.270 ;
    LAYER met1 ;
      RECT 0.000 0.000 35.420 15.370 ;
    LAYER met2 ;
      RECT 0.000 0.000 35.420 15.370 ;
    LAYER met3 ;
      RECT 1.460 0.150 35.010 15.300 ;
    LAYER met4 ;
      RECT 1.460 1.160 33.960 15.160 ;
  END
END spine
END LIBRARY
