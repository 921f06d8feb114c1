VERSION 5.8 ;
MACRO wide_1
  CLASS CORE ;
  SIZE 2.4 BY 5.88 ;
END wide_1
MACRO narrow_1
  CLASS CORE ;
  SIZE 0.48 BY 5.88 ;
END narrow_1
END LIBRARY
