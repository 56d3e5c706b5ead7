VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO amplifier
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN amplifier 0.000 0.000 ;
  SIZE 46.020 BY 32.750 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 31.850 46.020 32.750 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 46.020 0.900 ;
    END
  END VSS
  PIN INP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 18.885 0.600 19.485 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 45.420 18.885 46.020 19.485 ;
    END
  END INN
  PIN OUTP
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 23.610 32.150 24.110 32.750 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 21.910 32.150 22.410 32.750 ;
    END
  END OUTN
  OBS
    LAYER li1 ;
      RECT 0.500 0.360 45.520 31.650 ;
    LAYER met1 ;
      RECT 0.000 0.000 46.020 32.750 ;
    LAYER met2 ;
      RECT 0.000 1.100 46.020 32.750 ;
    LAYER met3 ;
      RECT 16.845 1.100 44.790 30.030 ;
  END
END amplifier
END LIBRARY
