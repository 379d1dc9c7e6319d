VERSION 5.8 ;
MACRO ring
  CLASS BLOCK ;
  SIZE 1000 BY 1000 ;
  PIN SEAL
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 43.26 30 956.74 34.2 ;
    END
  END SEAL
END ring
END LIBRARY
