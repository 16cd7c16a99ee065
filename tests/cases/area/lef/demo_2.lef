VERSION 5.8 ;
MACRO demo_2
  SIZE 5.285 BY 3.78 ;
END demo_2
END LIBRARY
