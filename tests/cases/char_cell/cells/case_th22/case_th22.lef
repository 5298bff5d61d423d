MACRO case_th22
  CLASS CORE ;
  SIZE 3.220 BY 2.720 ;
END case_th22
