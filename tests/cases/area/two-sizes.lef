VERSION 5.7 ;
MACRO ug_cell
  CLASS CORE ;
  SIZE 3.450 BY 5.440 ;
  SIZE 3.000 BY 5.440 ;
  SITE ugard_dbl ;
END ug_cell
END LIBRARY
