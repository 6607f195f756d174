VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO linkpad_lvds_tx
    CLASS BLOCK ;
    ORIGIN 0.000 0.000 ;
    FOREIGN linkpad_lvds_tx 0.000 0.000 ;
    SIZE 160.000 BY 180.000 ;
    SYMMETRY X Y R90 ;
    SITE sg13g2_ioSite ;
  PIN iovdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 66.000 160.000 91.500 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 93.500 160.000 119.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 66.000 160.000 91.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 93.500 160.000 119.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 66.000 160.000 91.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 93.500 160.000 119.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 66.000 160.000 91.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 93.500 160.000 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 67.500 160.000 90.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 95.000 160.000 117.500 ;
    END
  END iovdd
  PIN iovss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.000 160.000 32.500 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.500 160.000 60.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 126.000 160.000 134.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 7.000 160.000 32.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 34.500 160.000 60.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 126.000 160.000 134.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 7.000 160.000 32.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 34.500 160.000 60.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 126.000 160.000 134.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 7.000 160.000 32.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 34.500 160.000 60.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 126.000 160.000 134.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 8.500 160.000 31.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 36.000 160.000 58.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 127.500 160.000 132.500 ;
    END
  END iovss
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 160.000 160.000 178.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 140.000 160.000 155.800 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 140.000 160.000 158.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 140.000 160.000 158.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 140.000 160.000 158.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 162.200 160.000 178.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 160.000 160.000 178.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 160.000 160.000 178.000 ;
    END
  END vss
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 17.500 179.000 18.100 180.000 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.700 179.000 19.300 180.000 ;
    END
  END EN
  PIN IBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 19.900 179.000 20.500 180.000 ;
    END
  END IBIAS
  PIN PADN
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 85.000 0.000 110.265 7.000 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 113.065 0.000 138.330 7.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.600 90.000 3.200 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 0.600 90.000 3.200 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 0.600 90.000 3.200 ;
    END
  END PADN
  PIN PADP
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.200 0.000 33.700 7.000 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 35.200 0.000 49.370 7.000 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 52.325 0.000 55.040 7.000 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 57.095 0.000 58.270 7.000 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 60.325 0.000 61.450 7.000 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 64.405 0.000 75.000 7.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.800 13.200 6.400 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 3.800 13.200 6.400 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 3.800 13.200 6.400 ;
    END
  END PADP
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 160.000 180.000 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 160.000 179.000 ;
    LAYER Via1 ;
      RECT 0.000 0.000 160.000 180.000 ;
  END
END linkpad_lvds_tx

END LIBRARY
