VERSION 5.7 ;
MACRO tubular_tap
  CLASS BLOCK ;
  SIZE 10.0 BY 10.0 ;
  PIN vdd
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 9 10 10 ;
    END
  END vdd
  PIN vss
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 10 1 ;
    END
  END vss
  PIN vyp
    PORT
      LAYER Metal4 ;
        RECT 1 1 2 2 ;
    END
  END vyp
  PIN vyn
    PORT
      LAYER Metal4 ;
        RECT 3 1 4 2 ;
    END
  END vyn
  PIN vxp
    PORT
      LAYER Metal2 ;
        RECT 0 3 1 4 ;
    END
  END vxp
  PIN vxn
    PORT
      LAYER Metal2 ;
        RECT 9 3 10 4 ;
    END
  END vxn
  PIN outp
    PORT
      LAYER Metal3 ;
        RECT 2 9 3 10 ;
    END
  END outp
  PIN outn
    PORT
      LAYER Metal3 ;
        RECT 7 9 8 10 ;
    END
  END outn
  PIN range
    PORT
      LAYER Metal4 ;
        RECT 5 0 6 1 ;
    END
  END range
  PIN settle
    PORT
      LAYER Metal4 ;
        RECT 6 0 7 1 ;
    END
  END settle
  PIN enable
    PORT
      LAYER Metal4 ;
        RECT 7 0 8 1 ;
    END
  END enable
  OBS
    LAYER Metal1 ;
      RECT 1 1 9 9 ;
  END
END tubular_tap
END LIBRARY
