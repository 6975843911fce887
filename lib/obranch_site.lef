VERSION 5.8 ;

SITE obranch
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 3.400 ;
END obranch

END LIBRARY
