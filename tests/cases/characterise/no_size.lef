VERSION 5.8 ;
MACRO wide_1
  CLASS CORE ;
END wide_1
END LIBRARY
