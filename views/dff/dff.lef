VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dff
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN dff 0.000 0.000 ;
  SIZE 44.280 BY 7.880 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 6.980 44.280 7.880 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 44.280 0.900 ;
    END
  END VSS
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met2 ;
        RECT 0.325 7.480 0.585 7.880 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.215 7.480 7.475 7.880 ;
    END
  END D
  PIN R
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 14.580 7.480 14.840 7.880 ;
    END
  END R
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 38.795 7.480 39.055 7.880 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 42.025 7.480 42.285 7.880 ;
    END
  END QN
  OBS
    LAYER li1 ;
      RECT 0.365 1.100 43.860 3.620 ;
    LAYER met1 ;
      RECT 0.000 0.000 44.280 7.880 ;
    LAYER met2 ;
      RECT 0.325 1.025 43.900 7.880 ;
  END
END dff
END LIBRARY
