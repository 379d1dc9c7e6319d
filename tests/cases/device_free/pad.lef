VERSION 5.8 ;
MACRO pad
  CLASS BLOCK ;
  SIZE 80 BY 87 ;
  PIN PAD
    DIRECTION INOUT ;
    PORT
      LAYER TopMetal2 ;
        RECT 0 7 80 87 ;
    END
  END PAD
END pad
END LIBRARY
