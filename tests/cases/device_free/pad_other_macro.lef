VERSION 5.8 ;
MACRO pad2
  CLASS BLOCK ;
  SIZE 80 BY 87 ;
END pad2
END LIBRARY
