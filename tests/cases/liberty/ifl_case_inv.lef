VERSION 5.7 ;
MACRO ifl_case_inv
  CLASS CORE ;
  SIZE 1.440 BY 3.330 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Y
END ifl_case_inv
END LIBRARY
