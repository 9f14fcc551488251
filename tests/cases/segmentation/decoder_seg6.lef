VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO decoder
  CLASS BLOCK ;
  FOREIGN decoder ;
  ORIGIN 0.000 0.000 ;
  SIZE 60.000 BY 25.000 ;
  SYMMETRY X Y ;
  PIN d9
    DIRECTION INPUT ;
    PORT
      LAYER met3 ;
        RECT 1.000 24.400 1.400 25.000 ;
    END
  END d9
  PIN d8
    DIRECTION INPUT ;
    PORT
      LAYER met3 ;
        RECT 2.400 24.400 2.800 25.000 ;
    END
  END d8
  PIN d7
    DIRECTION INPUT ;
    PORT
      LAYER met3 ;
        RECT 3.800 24.400 4.200 25.000 ;
    END
  END d7
  PIN d6
    DIRECTION INPUT ;
    PORT
      LAYER met3 ;
        RECT 5.200 24.400 5.600 25.000 ;
    END
  END d6
  PIN d5
    DIRECTION INPUT ;
    PORT
      LAYER met3 ;
        RECT 6.600 24.400 7.000 25.000 ;
    END
  END d5
  PIN d4
    DIRECTION INPUT ;
    PORT
      LAYER met3 ;
        RECT 8.000 24.400 8.400 25.000 ;
    END
  END d4
  PIN d3
    DIRECTION INPUT ;
    PORT
      LAYER met3 ;
        RECT 9.400 24.400 9.800 25.000 ;
    END
  END d3
  PIN d2
    DIRECTION INPUT ;
    PORT
      LAYER met3 ;
        RECT 10.800 24.400 11.200 25.000 ;
    END
  END d2
  PIN d1
    DIRECTION INPUT ;
    PORT
      LAYER met3 ;
        RECT 12.200 24.400 12.600 25.000 ;
    END
  END d1
  PIN d0
    DIRECTION INPUT ;
    PORT
      LAYER met3 ;
        RECT 13.600 24.400 14.000 25.000 ;
    END
  END d0
  PIN clk
    DIRECTION INPUT ;
    PORT
      LAYER met3 ;
        RECT 15.000 24.400 15.400 25.000 ;
    END
  END clk
  PIN row0
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 16.400 24.400 16.800 25.000 ;
    END
  END row0
  PIN row1
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 17.800 24.400 18.200 25.000 ;
    END
  END row1
  PIN row2
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 19.200 24.400 19.600 25.000 ;
    END
  END row2
  PIN row3
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 20.600 24.400 21.000 25.000 ;
    END
  END row3
  PIN row4
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 22.000 24.400 22.400 25.000 ;
    END
  END row4
  PIN row5
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 23.400 24.400 23.800 25.000 ;
    END
  END row5
  PIN row6
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 24.800 24.400 25.200 25.000 ;
    END
  END row6
  PIN col0
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 26.200 24.400 26.600 25.000 ;
    END
  END col0
  PIN col1
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 27.600 24.400 28.000 25.000 ;
    END
  END col1
  PIN col2
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 29.000 24.400 29.400 25.000 ;
    END
  END col2
  PIN col3
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 30.400 24.400 30.800 25.000 ;
    END
  END col3
  PIN col4
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 31.800 24.400 32.200 25.000 ;
    END
  END col4
  PIN col5
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 33.200 24.400 33.600 25.000 ;
    END
  END col5
  PIN col6
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 34.600 24.400 35.000 25.000 ;
    END
  END col6
  PIN bit0
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 36.000 24.400 36.400 25.000 ;
    END
  END bit0
  PIN bit1
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 37.400 24.400 37.800 25.000 ;
    END
  END bit1
  PIN bit2
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 38.800 24.400 39.200 25.000 ;
    END
  END bit2
  PIN bit3
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 40.200 24.400 40.600 25.000 ;
    END
  END bit3
  PIN clk0
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 41.600 24.400 42.000 25.000 ;
    END
  END clk0
  PIN clk1
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 43.000 24.400 43.400 25.000 ;
    END
  END clk1
  PIN clk2
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 44.400 24.400 44.800 25.000 ;
    END
  END clk2
  PIN clk3
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 45.800 24.400 46.200 25.000 ;
    END
  END clk3
  PIN clk4
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 47.200 24.400 47.600 25.000 ;
    END
  END clk4
  PIN clk5
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 48.600 24.400 49.000 25.000 ;
    END
  END clk5
  PIN clk6
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 50.000 24.400 50.400 25.000 ;
    END
  END clk6
  PIN clk7
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 51.400 24.400 51.800 25.000 ;
    END
  END clk7
  PIN clkb
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 52.800 24.400 53.200 25.000 ;
    END
  END clkb
  PIN vddd
    DIRECTION INOUT ;
    PORT
      LAYER met3 ;
        RECT 54.200 24.400 54.600 25.000 ;
    END
  END vddd
  PIN vss
    DIRECTION INOUT ;
    PORT
      LAYER met3 ;
        RECT 55.600 24.400 56.000 25.000 ;
    END
  END vss
  OBS
    LAYER met1 ;
      RECT 0.000 0.000 60.000 25.000 ;
  END
END decoder
END LIBRARY
