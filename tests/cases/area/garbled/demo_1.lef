VERSION 5.8 ;
MACRO demo_1
  SIZE 5.28 BY three ;
END demo_1
