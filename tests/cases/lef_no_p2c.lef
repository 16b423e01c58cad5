VERSION 5.7 ;

SITE sg13g2_ioSite
    CLASS PAD ;
    SYMMETRY R90 ;
    SIZE 1.00 BY 180.00 ;
END sg13g2_ioSite

MACRO sg13g2_IOPadIn
    CLASS PAD INPUT ;
    ORIGIN 0.000 0.000 ;
    SIZE 80.000 BY 180.000 ;
    SITE sg13g2_ioSite ;
  PIN iovdd
    PORT
      LAYER Metal3 ;
        RECT 0.000 66.000 80.000 91.500 ;
      LAYER Metal4 ;
        RECT 0.000 66.000 80.000 91.500 ;
      LAYER Metal5 ;
        RECT 0.000 66.000 80.000 91.500 ;
      LAYER TopMetal1 ;
        RECT 0.000 66.000 80.000 91.500 ;
      LAYER TopMetal2 ;
        RECT 0.000 67.500 80.000 90.000 ;
    END
  END iovdd
  PIN iovss
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.000 80.000 32.500 ;
      LAYER Metal4 ;
        RECT 0.000 7.000 80.000 32.500 ;
      LAYER Metal5 ;
        RECT 0.000 7.000 80.000 32.500 ;
      LAYER TopMetal1 ;
        RECT 0.000 7.000 80.000 32.500 ;
      LAYER TopMetal2 ;
        RECT 0.000 8.500 80.000 31.000 ;
    END
  END iovss
  PIN vdd
    PORT
      LAYER Metal5 ;
        RECT 0.000 140.000 80.000 158.000 ;
    END
  END vdd
  PIN vss
    PORT
      LAYER Metal5 ;
        RECT 0.000 160.000 80.000 178.000 ;
    END
  END vss
  PIN pad
    PORT
      LAYER Metal2 ;
        RECT 5.000 0.000 75.000 3.000 ;
    END
  END pad
END sg13g2_IOPadIn

END LIBRARY
