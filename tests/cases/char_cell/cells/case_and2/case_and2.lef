MACRO case_and2
  CLASS CORE ;
  SIZE 2.760 BY 2.720 ;
END case_and2
