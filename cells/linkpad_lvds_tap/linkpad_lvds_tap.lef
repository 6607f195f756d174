VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO linkpad_lvds_tap
    CLASS BLOCK ;
    ORIGIN 0.000 0.000 ;
    FOREIGN linkpad_lvds_tap 0.000 0.000 ;
    SIZE 24.000 BY 180.000 ;
    SYMMETRY X Y R90 ;
    SITE sg13g2_ioSite ;
  PIN iovdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 66.000 24.000 91.500 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 93.500 24.000 119.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 66.000 24.000 91.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 93.500 24.000 119.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 66.000 24.000 91.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 93.500 24.000 119.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 66.000 24.000 91.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 93.500 24.000 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 67.500 24.000 90.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 95.000 24.000 117.500 ;
    END
  END iovdd
  PIN iovss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.000 24.000 32.500 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.500 24.000 60.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 126.000 24.000 134.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 7.000 24.000 32.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 34.500 24.000 60.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 126.000 24.000 134.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 7.000 24.000 32.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 34.500 24.000 60.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 126.000 24.000 134.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 7.000 24.000 32.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 34.500 24.000 60.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 126.000 24.000 134.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 8.500 24.000 31.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 36.000 24.000 58.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 127.500 24.000 132.500 ;
    END
  END iovss
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 160.000 24.000 178.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 140.000 24.000 155.800 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 140.000 24.000 158.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 140.000 24.000 158.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 140.000 24.000 158.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 162.200 24.000 178.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 160.000 24.000 178.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 160.000 24.000 178.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 3.000 178.000 6.000 180.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 18.000 178.000 21.000 180.000 ;
    END
  END vss
  PIN PADN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.600 24.000 3.200 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 0.600 24.000 3.200 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 0.600 24.000 3.200 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 13.000 178.000 16.000 180.000 ;
    END
  END PADN
  PIN PADP
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.800 24.000 6.400 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 3.800 24.000 6.400 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 3.800 24.000 6.400 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 8.000 178.000 11.000 180.000 ;
    END
  END PADP
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 24.000 180.000 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 24.000 180.000 ;
    LAYER Via1 ;
      RECT 0.000 0.000 24.000 180.000 ;
    LAYER TopMetal2 ;
      RECT 1.000 135.640 11.000 158.000 ;
      RECT 3.000 160.000 6.000 178.000 ;
      RECT 8.000 158.000 11.000 178.000 ;
      RECT 13.000 135.640 23.000 158.000 ;
      RECT 13.000 158.000 16.000 178.000 ;
      RECT 18.000 160.000 21.000 178.000 ;
  END
END linkpad_lvds_tap

END LIBRARY
