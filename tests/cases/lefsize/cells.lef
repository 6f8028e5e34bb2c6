VERSION 5.7 ;
MACRO ifl_case_1
  CLASS CORE ;
  SIZE 11.040 BY 3.330 ;
END ifl_case_1
MACRO ifl_case_2
  CLASS CORE ;
  SIZE 11.045 BY 3.330 ;
END ifl_case_2
MACRO ifl_case_3
  CLASS CORE ;
  SIZE 11.04 3.33 ;
END ifl_case_3
MACRO ifl_case_4
  CLASS CORE ;
END ifl_case_4
MACRO ifl_case_5
  CLASS CORE ;
  SIZE 0.480 BY 3.330 ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN A
    DIRECTION INPUT ;
  END A
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
END ifl_case_5
MACRO ifl_case_6
  CLASS CORE ;
  SIZE 0.480 BY 3.330 ;
  PIN VGND
    USE GROUND ;
  END VPWR
END ifl_case_6
END LIBRARY
