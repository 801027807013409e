VERSION 5.7 ;
MACRO ug_at_limit
  SIZE 0.920 BY 2.720 ;
  OBS
      LAYER met1 ;
        RECT 0.200 0.720 0.400 0.980 ;
  END
END ug_at_limit
MACRO ug_past_limit
  SIZE 0.920 BY 2.720 ;
  OBS
      LAYER met1 ;
        RECT 0.200 0.715 0.400 0.985 ;
  END
END ug_past_limit
MACRO ug_bare
  SIZE 0.460 BY 2.720 ;
END ug_bare
END LIBRARY
