VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rhio_inout_16ma
    CLASS PAD INOUT ;
    ORIGIN 0.000 0.000 ;
    FOREIGN rhio_inout_16ma 0.000 0.000 ;
    SIZE 80.000 BY 180.000 ;
    SYMMETRY X Y R90 ;
    SITE sg13g2_ioSite ;
  PIN c2p
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.330 178.090 18.620 180.000 ;
      LAYER Metal3 ;
        RECT 18.225 179.710 18.725 180.000 ;
    END
  END c2p
  PIN c2p_en
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 21.380 174.045 21.670 180.000 ;
      LAYER Metal3 ;
        RECT 21.275 179.710 21.775 180.000 ;
    END
  END c2p_en
  PIN iovdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 66.000 80.000 91.500 ;
        RECT 0.000 93.500 80.000 119.000 ;
      LAYER Metal4 ;
        RECT 0.000 66.000 80.000 91.500 ;
        RECT 0.000 93.500 80.000 119.000 ;
      LAYER Metal5 ;
        RECT 0.000 66.000 80.000 91.500 ;
        RECT 0.000 93.500 80.000 119.000 ;
      LAYER TopMetal1 ;
        RECT 0.000 66.000 80.000 91.500 ;
        RECT 0.000 93.500 80.000 119.000 ;
      LAYER TopMetal2 ;
        RECT 0.000 67.500 80.000 90.000 ;
        RECT 0.000 95.000 80.000 117.500 ;
    END
  END iovdd
  PIN iovss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.000 80.000 32.500 ;
        RECT 0.000 34.500 80.000 60.000 ;
        RECT 0.000 126.000 80.000 134.000 ;
      LAYER Metal4 ;
        RECT 0.000 7.000 80.000 32.500 ;
        RECT 0.000 34.500 80.000 60.000 ;
        RECT 0.000 126.000 80.000 134.000 ;
      LAYER Metal5 ;
        RECT 0.000 7.000 80.000 32.500 ;
        RECT 0.000 34.500 80.000 60.000 ;
        RECT 0.000 126.000 80.000 134.000 ;
      LAYER TopMetal1 ;
        RECT 0.000 7.000 80.000 32.500 ;
        RECT 0.000 34.500 80.000 60.000 ;
        RECT 0.000 126.000 80.000 134.000 ;
      LAYER TopMetal2 ;
        RECT 0.000 8.500 80.000 31.000 ;
        RECT 0.000 36.000 80.000 58.500 ;
        RECT 0.000 127.500 80.000 132.500 ;
    END
  END iovss
  PIN p2c
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 59.830 157.810 60.120 180.000 ;
      LAYER Metal3 ;
        RECT 59.725 179.710 60.225 180.000 ;
    END
  END p2c
  PIN pad
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.000 0.000 75.000 3.000 ;
      LAYER Metal3 ;
        RECT 5.000 0.000 75.000 3.000 ;
      LAYER Metal4 ;
        RECT 5.000 0.000 75.000 3.000 ;
      LAYER Metal5 ;
        RECT 5.000 0.000 75.000 3.000 ;
      LAYER TopMetal1 ;
        RECT 5.000 0.000 75.000 3.000 ;
      LAYER TopMetal2 ;
        RECT 5.000 0.000 75.000 3.000 ;
    END
  END pad
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 160.000 80.000 178.000 ;
      LAYER Metal4 ;
        RECT 0.000 140.000 80.000 155.800 ;
      LAYER Metal5 ;
        RECT 0.000 140.000 80.000 158.000 ;
      LAYER TopMetal1 ;
        RECT 0.000 140.000 80.000 158.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 140.000 80.000 158.000 ;
      LAYER Metal4 ;
        RECT 0.000 162.200 80.000 178.000 ;
      LAYER Metal5 ;
        RECT 0.000 160.000 80.000 178.000 ;
      LAYER TopMetal1 ;
        RECT 0.000 160.000 80.000 178.000 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 80.000 180.000 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 5.000 3.000 ;
      RECT 75.000 0.000 80.000 3.000 ;
      RECT 0.000 3.000 80.000 157.810 ;
      RECT 0.000 157.810 59.830 174.045 ;
      RECT 60.120 157.810 80.000 180.000 ;
      RECT 0.000 174.045 21.380 178.090 ;
      RECT 21.670 174.045 59.830 180.000 ;
      RECT 0.000 178.090 18.330 180.000 ;
      RECT 18.620 178.090 21.380 180.000 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 5.000 3.000 ;
      RECT 75.000 0.000 80.000 3.000 ;
      RECT 0.000 3.000 80.000 7.000 ;
      RECT 0.000 32.500 80.000 34.500 ;
      RECT 0.000 60.000 80.000 66.000 ;
      RECT 0.000 91.500 80.000 93.500 ;
      RECT 0.000 119.000 80.000 126.000 ;
      RECT 0.000 134.000 80.000 140.000 ;
      RECT 0.000 158.000 80.000 160.000 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 5.000 3.000 ;
      RECT 75.000 0.000 80.000 3.000 ;
      RECT 0.000 3.000 80.000 7.000 ;
      RECT 0.000 32.500 80.000 34.500 ;
      RECT 0.000 60.000 80.000 66.000 ;
      RECT 0.000 91.500 80.000 93.500 ;
      RECT 0.000 119.000 80.000 126.000 ;
      RECT 0.000 134.000 80.000 140.000 ;
      RECT 0.000 155.800 80.000 162.200 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 5.000 3.000 ;
      RECT 75.000 0.000 80.000 3.000 ;
      RECT 0.000 3.000 80.000 7.000 ;
      RECT 0.000 32.500 80.000 34.500 ;
      RECT 0.000 60.000 80.000 66.000 ;
      RECT 0.000 91.500 80.000 93.500 ;
      RECT 0.000 119.000 80.000 126.000 ;
      RECT 0.000 134.000 80.000 140.000 ;
      RECT 0.000 158.000 80.000 160.000 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 5.000 3.000 ;
      RECT 75.000 0.000 80.000 3.000 ;
      RECT 0.000 3.000 80.000 7.000 ;
      RECT 0.000 32.500 80.000 34.500 ;
      RECT 0.000 60.000 80.000 66.000 ;
      RECT 0.000 91.500 80.000 93.500 ;
      RECT 0.000 119.000 80.000 126.000 ;
      RECT 0.000 134.000 80.000 140.000 ;
      RECT 0.000 158.000 80.000 160.000 ;
    LAYER TopMetal2 ;
      RECT 0.000 0.000 5.000 3.000 ;
      RECT 75.000 0.000 80.000 3.000 ;
      RECT 0.000 3.000 80.000 8.500 ;
      RECT 0.000 31.000 80.000 36.000 ;
      RECT 0.000 58.500 80.000 67.500 ;
      RECT 0.000 90.000 80.000 95.000 ;
      RECT 0.000 117.500 80.000 127.500 ;
    LAYER Via1 ;
      RECT 0.000 0.000 80.000 180.000 ;
    LAYER Via2 ;
      RECT 0.000 0.000 80.000 180.000 ;
  END
END rhio_inout_16ma

END LIBRARY
