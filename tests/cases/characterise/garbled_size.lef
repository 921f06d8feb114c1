VERSION 5.8 ;
MACRO wide_1
  CLASS CORE ;
  SIZE 2.4 5.88 ;
END wide_1
END LIBRARY
