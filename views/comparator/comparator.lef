VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO comparator
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN comparator 0.000 0.000 ;
  SIZE 20.520 BY 20.235 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 19.335 20.520 20.235 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 20.520 0.900 ;
    END
  END VSS
  PIN INP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.000 6.825 0.600 7.225 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 19.920 6.825 20.520 7.225 ;
    END
  END INN
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met2 ;
        RECT 10.110 0.000 10.410 1.520 ;
    END
  END CLK
  PIN OUTP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 19.920 14.740 20.520 15.110 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 12.730 0.600 13.100 ;
    END
  END OUTN
  OBS
    LAYER li1 ;
      RECT 0.485 0.670 20.035 19.565 ;
    LAYER met1 ;
      RECT 0.000 0.000 20.520 20.235 ;
    LAYER met2 ;
      RECT 1.015 0.000 19.505 16.795 ;
    LAYER met3 ;
      RECT 0.000 6.825 20.520 15.780 ;
  END
END comparator
END LIBRARY
