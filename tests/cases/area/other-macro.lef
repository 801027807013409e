VERSION 5.7 ;
MACRO other_cell
  CLASS CORE ;
  SIZE 3.450 BY 5.440 ;
  SITE ugard_dbl ;
END other_cell
END LIBRARY
