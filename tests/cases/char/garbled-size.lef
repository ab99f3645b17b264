VERSION 5.7 ;
MACRO FIRST
  CLASS CORE ;
  SIZE 0.960 3.330 ;
END FIRST
END LIBRARY
