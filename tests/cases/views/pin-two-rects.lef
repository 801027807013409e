VERSION 5.7 ;
MACRO ug_cell
  CLASS CORE ;
  SIZE 3.220 BY 5.440 ;
  SITE ugard_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.845 1.050 1.015 ;
        RECT 0.605 0.765 0.775 0.845 ;
    END
  END A
END ug_cell
END LIBRARY
