# Written by hand for test_lef.py: the dac16 abstract cut off inside PIN D1
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dac16
  CLASS BLOCK ;
  FOREIGN dac16 -0.960 -1.185 ;
  ORIGIN 0.000 0.000 ;
  SIZE 157.330 BY 87.150 ;
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 14.355 86.150 14.685 87.150 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 21.555 86.1
