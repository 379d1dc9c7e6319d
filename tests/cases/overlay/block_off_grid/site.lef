# overlay case: the site of a small row library
VERSION 5.8 ;

SITE scarpad_hv
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END scarpad_hv

END LIBRARY
