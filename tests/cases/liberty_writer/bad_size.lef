VERSION 5.7 ;
MACRO case_cell_1
  CLASS CORE ;
  SIZE 1.38 BY two ;
END case_cell_1
MACRO case_cell_2
  CLASS CORE ;
END case_cell_2
END LIBRARY
