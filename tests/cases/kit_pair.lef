VERSION 5.7 ;
MACRO test_inv
  CLASS CORE ;
  SIZE 0.960 BY 3.330 ;
END test_inv
MACRO test_inv_loaded
  CLASS CORE ;
  SIZE 1.440 BY 3.330 ;
END test_inv_loaded
MACRO test_inv_wide
  CLASS CORE ;
  SIZE 2.400 BY 3.330 ;
END test_inv_wide
END LIBRARY
