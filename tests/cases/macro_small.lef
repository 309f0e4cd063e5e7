VERSION 5.7 ;
MACRO other
  SIZE 5.000 BY 5.000 ;
  PIN a
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END a
END other
MACRO hurpi
  CLASS BLOCK ;
  SIZE 20.000 BY 10.000 ;
  PIN ant
    PORT
      LAYER met5 ;
        RECT 1.000 2.000 3.000 4.000 ;
    END
  END ant
  PIN vss
    PORT
      LAYER met4 ;
        RECT 0.000 0.000 2.000 1.000 ;
      LAYER met5 ;
        RECT 0.000 0.000 2.000 1.000 ;
    END
    PORT
      LAYER met5 ;
        RECT 10.000 0.000 12.000 1.500 ;
    END
  END vss
  OBS
      LAYER met1 ;
        RECT 0.000 0.000 20.000 10.000 ;
  END
END hurpi
