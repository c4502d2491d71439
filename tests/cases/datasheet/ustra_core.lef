VERSION 5.7 ;
MACRO ustra_core
  CLASS BLOCK ;
  FOREIGN ustra_core ;
  ORIGIN 100.000 0.000 ;
  SIZE 200.000 BY 100.000 ;
  PIN drv_p
    PORT
      LAYER met5 ;
        RECT -60.000 0.000 -55.000 20.000 ;
    END
  END drv_p
  PIN pa_p
    PORT
      LAYER met5 ;
        RECT -40.000 96.000 -30.000 100.000 ;
    END
  END pa_p
  PIN range
    PORT
      LAYER met4 ;
        RECT -100.000 40.000 -96.000 42.000 ;
    END
  END range
  OBS
      LAYER met4 ;
        RECT -100.000 0.000 100.000 100.000 ;
  END
END ustra_core
END LIBRARY
