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
END LIBRARY
