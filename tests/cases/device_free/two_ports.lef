VERSION 5.8 ;
MACRO two_ports
  SIZE 10 BY 10 ;
  PIN A
  END A
  PIN B
  END B
END two_ports
END LIBRARY
