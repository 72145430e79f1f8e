# small frame with a POLYGON rail
VERSION 5.7 ;
BUSBITCHARS "[]" ;

SITE frame_padSite
    CLASS PAD ;
    SIZE 2.00 BY 90.00 ;
END frame_padSite

SITE sg13g2_cornerSite
    CLASS PAD ;
    SIZE 90.00 BY 90.00 ;
END sg13g2_cornerSite

MACRO sg13g2_Corner
    CLASS PAD SPACER ;
    ORIGIN 0.000 0.000 ;
    SIZE 90.000 BY 90.000 ;
    SITE sg13g2_cornerSite ;
END sg13g2_Corner

MACRO frame_pad
    CLASS PAD INOUT ;
    ORIGIN 0 0 ;
    FOREIGN frame_pad 0 0 ;
    SIZE 40.000 BY 90.000 ;
    SITE frame_padSite ;
  PIN iovss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0 30 40 35 ;
      LAYER Metal3 ;
        RECT 40 35 0 30 ;
        RECT 0 4 40 12 ;
    END
  END iovss
  PIN iovdd
    PORT
      LAYER TopMetal2 ;
        RECT 0 16 40 24 ;
    END
  END iovdd
  PIN vdd
    PORT
      LAYER Metal5 ;
        RECT 0 70 40 80 ;
    END
  END vdd
  PIN vss
    PORT
      LAYER Metal5 ;
        POLYGON 0 58 40 58 40 68 0 68 ;
    END
  END vss
  PIN pad
    ANTENNADIFFAREA 1.0 ;
    PORT
      LAYER TopMetal1 ;
        RECT 2 0 38 1.5 ;
      LAYER Metal2 ;
        RECT 2 0 38 1.5 ;
    END
  END pad
  PIN c2p
    PORT
      LAYER Metal2 ;
        RECT 10.0 88.0 10.5 90.0 ;
    END
  END c2p
  OBS
    LAYER Metal1 ;
      RECT 0 0 40 90 ;
  END
END frame_pad

END LIBRARY
