VERSION 5.7 ;
  BUSBITCHARS "[]" ;
PROPERTYDEFINITIONS
  MACRO ug_note STRING ;
END PROPERTYDEFINITIONS
MACRO ug_cell
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.100 0.300 0.300 0.600 ;
    END
  END A
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met1 ;
        RECT 0.600 1.950 0.900 2.100 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    PORT
      LAYER met1 ;
        RECT 0.450 0.950 0.550 1.050 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
        RECT 0.200 2.200 0.400 2.480 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.100 1.500 1.300 1.700 ;
      LAYER met1 ;
        RECT 0.100 0.800 0.600 1.000 ;
        RECT 0.900 1.100 0.400 0.900 ;
        POLYGON 1.300 1.500 1.500 1.500 1.500 1.600 ;
  END
END ug_cell
END LIBRARY
