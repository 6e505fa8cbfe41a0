VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO tiny_buf
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.92 BY 4.08 ;
  SITE nac130_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.745 0.855 1.915 ;
    END
  END B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 2.435 0.775 3.105 ;
    END
  END Z
  OBS
    LAYER met1 ;
      RECT 0 -0.24 0.92 0.24 ;
  END
END tiny_buf
END LIBRARY
