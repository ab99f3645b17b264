VERSION 5.7 ;
MACRO FIRST
  CLASS CORE ;
  SIZE 0.960 BY 3.330 ;
END FIRST
MACRO SECOND
  CLASS CORE ;
  SIZE 1.440 BY 3.330 ;
END SECOND
END LIBRARY
