# bp_bias abstract, written by bondpitch.build; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bp_bias
    CLASS PAD INOUT ;
    ORIGIN 0.000 0.000 ;
    FOREIGN bp_bias 0.000 0.000 ;
    SIZE 160.000 BY 180.000 ;
    SYMMETRY X Y R90 ;
    SITE sg13g2_ioSite ;
  PIN iovdd
    DIRECTION INOUT ;
    USE POWER ;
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
      LAYER Metal5 ;
        RECT 0.000 160.000 160.000 178.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 160.000 160.000 178.000 ;
    END
  END vss
  PIN en
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 39.855 157.810 40.145 180.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 39.750 179.710 40.250 180.000 ;
    END
  END en
  PIN bias
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 134.500 160.000 137.540 ;
    END
  END bias
  OBS
    LAYER Metal1 ;
      RECT 2.825 3.065 154.685 175.105 ;
    LAYER Metal2 ;
      RECT 2.105 3.105 154.725 180.000 ;
    LAYER Metal3 ;
      RECT 2.150 3.065 138.600 180.000 ;
    LAYER Metal4 ;
      RECT 2.105 19.445 138.645 169.305 ;
    LAYER Metal5 ;
      RECT 0.000 7.000 160.000 178.000 ;
    LAYER TopMetal1 ;
      RECT 0.000 7.000 160.000 178.000 ;
  END
END bp_bias

END LIBRARY
