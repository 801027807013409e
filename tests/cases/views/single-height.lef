VERSION 5.7 ;
MACRO ug_cell
  CLASS CORE ;
  SIZE 3.220 BY 2.720 ;
  SITE ugard_dbl ;
END ug_cell
END LIBRARY
