VERSION 5.7 ;
MACRO ug_cell
  CLASS CORE ;
  SIZE 3.225 BY 5.440 ;
  SITE ugard_dbl ;
END ug_cell
END LIBRARY
