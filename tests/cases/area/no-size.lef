VERSION 5.7 ;
MACRO ug_cell
  CLASS CORE ;
  CLASS CORE ;
  SITE ugard_dbl ;
END ug_cell
END LIBRARY
