VERSION 5.7 ;
MACRO readable
  CLASS CORE ;
  SIZE 2.300 BY 2.720 ;
END readable
MACRO width_garbled
  CLASS CORE ;
  SIZE 2.3x0 BY 2.720 ;
END width_garbled
MACRO height_garbled
  CLASS CORE ;
  SIZE 2.300 BY 2.7y0 ;
END height_garbled
END LIBRARY
