VERSION 5.8 ;
MACRO demo_1
  CLASS CORE ;
  SIZE 5.28 BY 3.78 ;
  SITE CoreSite ;
END demo_1
END LIBRARY
