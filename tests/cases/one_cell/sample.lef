VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sample
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 9.36 BY 6.41 ;
  PIN in
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.01 0.01 0.03 0.03 ;
    END
  END in
END sample
END LIBRARY
